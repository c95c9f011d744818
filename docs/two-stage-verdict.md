## Verdict (engineering judgement on the figures above; 160 pF, equal power, Iq 1.9 µA against 1.95 µA)

- **For a buffer that drives 47–160 pF, pick the NL-CM.** At the same current it has 2.4 × the GBW
  (44 against 18 kHz typical), 1.8–2.8 × the slew on both edges, and settles 4–5 × faster (5.5 / 5.8 µs
  against 30 / 24 µs). It also has half the noise density, 20 dB lower THD, a smaller offset and the same
  area. Its single stage has only the load pole, so it keeps 89° of phase margin at any load of the
  classes; the two-stage's second pole gm_out/CL caps its GBW (milestone §4).
- **Pick the two-stage where DC accuracy matters more than speed.** It has 75 dB of gain against 54 dB,
  which is 0.02 % static error in unity gain against 0.2 %. It also sources more peak current (boost 439
  against 233) and has the better PSRR−. An example is a slowly settling reference or bias buffer on a
  160 pF line.
- **At 10 pF the two-stage is the wrong choice.** Its Miller node, not the load, sets the slew of both
  edges, so its slew ratio against its own class-A reference fails by construction
  (docs/two-stage-milestone.md). The NL-CM cl10 variant passes every row.
- Only the 160 pF two-stage is signed off. The 47 and 10 pF columns of the issue's comparison come from
  the schematic grid of the milestone, not from sign-offs.
