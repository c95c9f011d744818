# DELIBERATE TEST BUG: the two-stage's adaptive bias removed in a COPY of its SPICE netlist (the sensing
# device MC deleted, the tail MT's gate moved from td to the bias line ibias: a fixed tail): the input stage
# slews at its fixed tail current like the class-A reference, so the slew-ratio row must fail.
import netlist_damage as nd

n = nd.args()
n.delete("XMC")
n.set_node("XMT", 2, "td", "ibias")
n.write()
