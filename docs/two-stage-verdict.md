## Verdict (engineering judgement on the figures above, kept in docs/two-stage-verdict.md; included verbatim by the script)

Runs: the figures quoted in this verdict are those of the comparison committed in f8c8a51 (six full sign-offs,
2026-12-16), and the per-device currents of the last paragraph come from those sign-offs' op benches (committed in
5e99f0a, 2026-12-16); their command lines and cores were not recorded. The tables above come from later
sign-offs (committed in 6380727, 2026-12-17) and differ in places: the NL-CM's falling 1 % settling at 160 pF is
6.16 µs there (5.8 µs below), and the boosts over 2Ib are 333 / 251 for the NL-CM and 592 / 106 for ts_cl160
there (233 / 208 and 439 / 106 below).

At the same supply current (Iq 1.9–2.1 µA typical for all six, 62.5 nA into `ibias`) the two designs trade
speed against DC accuracy, and the load decides which trade a user wants.

- **Pick the NL-CM for every load class when the buffer must move.** It has 2–4.4 × the GBW of the two-stage
  at each load (678 / 150 / 44 kHz against 155 / 75 / 18 kHz), 1.9–17 × the slew on the worse edge, and settles
  to 1 % 3–6 × sooner (5.6 / 5.8 µs against 30 / 24 µs at 160 pF). Its FOM_S is 2.2–4.2 × and its FOM_L
  1.7–17 × the two-stage's, and it has the lower noise and THD at every load. The reason is structural: a
  single stage has only the load pole, so its GBW grows as 1/CL and its class-AB boost reaches the load
  directly in both directions (sinking boost 208 against 29–106). The two-stage's GBW is gm1/CC, and its
  second pole gm_out/CL caps what gm1 may be: re-sizing the first stage for 47 and 10 pF (I1 18 and 37 nA
  instead of 6 nA) buys 4 × and 9 × GBW, still well below the NL-CM's.
- **Pick the two-stage where DC accuracy matters more than speed, at 160 pF.** It has 75–79 dB of gain against
  54 dB (0.02 % static error in unity gain against 0.2 %), 21–27 dB more PSRR−, and more peak sourcing current
  (boost 439 against 233). `ts_cl160` passes its whole table schematic and post-layout; the application is a
  slowly settling reference or bias buffer on a long line.
- **Do not use the two-stage below 160 pF.** Re-sized for 47 and 10 pF it fails the table: its Iq rises above
  2.5 µA at ss −40 °C (2.63 µA at 47 pF, 3.12 µA at 10 pF, and the Monte Carlo Iq row at both), while the
  typical Iq stays at the budget (the larger first-stage and folding currents the hand sizing spends on GBW
  come out of the output stage's share: 1.43 and 1.07 µA instead of 1.60 µA). The hand analysis does not predict which
  branch grows at the cold corner (measured below: the adaptive bias's fold mirror); and its slew ratio against its own class-A reference
  falls to 8.6 (10 pF, schematic) and below 10 post-layout at 47 pF. The slew limit is the one the milestone
  derives (docs/two-stage-milestone.md §7.2): where the Miller node, not the load, sets the class-A slew, the
  linear tail of each edge is bounded near ΔV/(2·n·V_T), whatever the boost, and only a load-limited class-A
  reference (160 pF) leaves room for a ratio of 10. At 10 pF the post-layout step at ss −40 °C,
  1.08 V did not converge (gmin and source stepping failed), which the report names as an incomplete figure.
  These two variants exist only for this comparison (`variants/compare/`), not as members users should run.
- **Area is not the deciding figure**: 1190–1383 µm² for the two-stage (the MIM capacitor over the rows)
  against 1411 µm² for the NL-CM; both are within the 1500 µm² row.

Not done: a two-stage re-sized for 47 and 10 pF that also holds the Iq row over the cold corner. The
verdict above would not change, since the NL-CM already holds every row at those loads with 2–4 × the GBW.
Where the extra current goes was measured from the op benches' per-device currents (schematic, ss −40 °C,
1.32 V, input common mode 0.4 V, against tt 27 °C). The adaptive bias's fold mirror MCD/MCM carries 3.5–4 × its
typical current in all three designs: 93 → 281 nA at 47 pF, 151 → 531 nA at 10 pF, 37 → 142 nA at 160 pF.
The fold sets its current as the tail's over (K − 1), with K = 2 the MT : MTD ratio. With the tail's drain s
low (low common mode, slow cold devices) MT's share falls and the fold takes up the difference. At 160 pF the
output stage's current falls there too (1.68 → 1.50 µA) and the total stays at 1.95 µA. At 47 and 10 pF the
fold's larger typical current (the larger first stage's tail) is not offset. The fix to try is a larger K,
or a fold current set by its own mirror; either changes the 160 pF design too and needs its sign-off again.
