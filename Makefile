# Curlew-IF make targets; each calls a Tcl script

CORNER ?= tt

.PHONY: all rtl test startup bench signoff ci review crossings mismatch clean

all: rtl test

rtl:
	tclsh scripts/build_rtl.tcl

test: rtl
	tclsh tests/run_all.tcl

# main job: the whole section's start-up search and ring-down at one corner
startup: rtl
	tclsh scripts/bench.tcl startup $(CORNER)

# any bench at one corner, e.g. make bench BENCH=ringdown CORNER=ss_cold
bench: rtl
	tclsh scripts/bench.tcl $(BENCH) $(CORNER)

signoff: rtl
	tclsh scripts/run_signoff.tcl

ci: test signoff

# design-review runs outside sign-off; results go in doc/design_review.rst
review: rtl
	tclsh scripts/review.tcl

# corner crossings and the whole section under mismatch, outside CI
crossings: rtl
	tclsh scripts/sweep.tcl crossings

mismatch: rtl
	tclsh scripts/sweep.tcl mismatch

clean:
	tclsh scripts/clean.tcl
