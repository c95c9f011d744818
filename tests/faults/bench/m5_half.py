# DELIBERATE TEST BUG: M5 alone drawn at half its width (W/2, same fingers) in a COPY of the NL-CM cell's
# SPICE netlist. It breaks the balance of the source branch (K halved) against the sink branch: the loop
# unbalances the input pair to restore it, a systematic input offset, so the offset row must fail.
import netlist_damage as nd

n = nd.args()
n.scale_param("XM5", "w", 0.5)
n.write()
