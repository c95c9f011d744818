# DELIBERATE TEST BUG: the cascodes M3C and M4C not cross-coupled in a COPY of the NL-CM cell's SPICE
# netlist (M3C's gate moved from node B to its own node A, M4C's from A to B): the non-linear mirror loses
# its class-AB boost, so the slew ratio to class A must fail.
import netlist_damage as nd

n = nd.args()
n.set_node("XM3C", 2, "b", "a")
n.set_node("XM4C", 2, "a", "b")
n.write()
