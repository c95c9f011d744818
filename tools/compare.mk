# The two-stage OTA against the NL-CM at equal power and 10, 47, 160 pF (issue 11). Included by the top Makefile.
#
#   make -jN two-stage-compare   sign off the six designs in parallel (the NL-CM default, cl47, cl10 and the
#                                two-stage ts_cl160, ts_cl47, ts_cl10, each sized for its own load class),
#                                then write docs/two-stage-vs-nlcm.md from their reports (tools/two_stage_compare.py)
#                                with the verdict kept in docs/two-stage-verdict.md (engineering judgement).
#   make two-stage-compare-doc   only the page, from the reports already in build/
# A design that fails a row still gets its column (the comparison shows the FAIL); each sign-off's exit code
# and time are recorded by the family's logged sign-off rule (build/family/<v>.rc, build/<v>/signoff.log).

COMPARE_VARIANTS := default cl47 cl10 ts_cl160 ts_cl47 ts_cl10

.PHONY: two-stage-compare two-stage-compare-doc
two-stage-compare-doc: .venv/stamp
	$(PY) tools/two_stage_compare.py --out docs/two-stage-vs-nlcm.md

two-stage-compare: $(addprefix family-signoff-,$(COMPARE_VARIANTS))
	$(MAKE) --no-print-directory two-stage-compare-doc
