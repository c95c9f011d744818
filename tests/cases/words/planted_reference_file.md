Deliberate test input of tests/test_words.py (issue 32, part 5): every line below cites a reference document
by its file name, which the words check must report. Nothing else reads this file.

Its seed is `../shared/seeds/two-stage-classab-ota-paper.md`.
Eq. 6 of nlcm-ota-paper assumes equal thresholds.
The limits are parsed from ../shared/brief.md.
Recipe: flow-notes section 5.
