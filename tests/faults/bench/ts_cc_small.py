# DELIBERATE TEST BUG: the two-stage's Miller capacitor CC drawn with both MIM sides halved (its area and
# CC shrunk 4x) in a COPY of the two-stage cell's SPICE netlist: gm1/CC rises past the output pole, so the
# phase-margin row must fail.
import netlist_damage as nd

n = nd.args()
n.scale_param("XCC", "w", 0.5)
n.scale_param("XCC", "l", 0.5)
n.write()
