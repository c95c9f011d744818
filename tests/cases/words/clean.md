Deliberate test input of tests/test_words.py (issue 32, part 5): near misses that the words check must NOT
report (each line is worded as the project's rules ask). Nothing else reads this file.

The GBW row's limit is the specification's 21.4 kHz at 27 °C; the brief asks for 10 kHz.
The default is the brief's starting point (K = 1, 2Ib = 1 µA), and the brief's fault is on the unmet list.
The hand analysis predicts 23.2 kHz; the sizing holds every row by the hand analysis.
Eq. 6 of the NL-CM OTA paper (section II.A) assumes equal thresholds; the two-stage class-AB OTA paper, section III.
The flow notes (section 5) give the extraction recipe; the users' request (the brief) names RC compensation.
A sizing file edited after it was written is refused by `generate`.
