Deliberate test input of tests/test_words.py (issue 32, part 5): every line below calls a limit "the brief's",
which the words check must report. Nothing else reads this file.

The GBW row's limit is the brief's 10 kHz at 27 °C.
A 10 kHz limit equals the brief's
limit, wrapped over two lines.
Each limit in force is the brief's figure, revised once from the hand analysis.
At most the brief's 2.5 µA, bias included.
