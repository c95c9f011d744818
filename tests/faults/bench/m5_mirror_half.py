# DELIBERATE TEST BUG: the mirror output M5 and the sink-path device M6 (drawn as M5/4) both at half their
# width in a COPY of the NL-CM cell's SPICE netlist: the mirror ratio K halves on both output branches, so
# Gm = gm1 K falls and the GBW row (the specification's "M5 halved" fault) must fail at its worst condition.
import netlist_damage as nd

n = nd.args()
n.scale_param("XM5", "w", 0.5)
n.scale_param("XM6", "w", 0.5)
n.write()
