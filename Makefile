# Curlew-IF make targets; each calls a Tcl script

CORNER ?= tt

.PHONY: all rtl layout layout-png flow datasheet test startup bench signoff ci review crossings mismatch clean

all: rtl test

rtl:
	tclsh scripts/build_rtl.tcl

# the drawn blocks, build/layout/NAME.gds
layout:
	tclsh scripts/layout.tcl

# the layout picture in doc/, from a fresh build/layout/ota.gds
layout-png:
	tclsh scripts/layout.tcl --png doc/ota_layout.png

# the datasheet's plots in doc/plots from one signoff run's folders, e.g.
#   make datasheet RUN=build/signoff/curlew_if LABEL="CI 7, commit 1234abc"
datasheet:
	tclsh scripts/datasheet.tcl --run $(RUN) --label "$(LABEL)"

# the search logic through the stock OpenROAD flow, into build/flow
flow:
	tclsh scripts/flow.tcl

test: rtl
	tclsh tests/run_all.tcl

# main job: the whole section's start-up search and ring-down at one corner
startup: rtl layout
	tclsh scripts/bench.tcl startup $(CORNER)

# any bench at one corner, e.g. make bench BENCH=ringdown CORNER=ss_cold
bench: rtl layout
	tclsh scripts/bench.tcl $(BENCH) $(CORNER)

signoff: rtl layout flow
	tclsh scripts/run_signoff.tcl

ci: test signoff

# design-review runs outside sign-off; results go in doc/design_review.rst
review: rtl layout
	tclsh scripts/review.tcl

# corner crossings and the whole section under mismatch, outside CI
crossings: rtl layout
	tclsh scripts/sweep.tcl crossings

mismatch: rtl layout
	tclsh scripts/sweep.tcl mismatch

clean:
	tclsh scripts/clean.tcl
