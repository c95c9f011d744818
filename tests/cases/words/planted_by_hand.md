Deliberate test input of tests/test_words.py (issue 32, part 5): every line below says that a person wrote or
checked something, which the words check must report. Nothing else reads this file.

## Verdict (engineering judgement; written by hand, included by the script)
The layout's labels were checked by hand.
The generator's netlists equal the hand-written ones.
