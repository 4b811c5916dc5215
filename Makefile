# clofold: benches, unit tests and sign-off
SIGNOFF ?= signoff
CONFIG := signoff/clofold.toml
CORNER ?= tt

.PHONY: sim unit test codes signoff bench clean linearity-full plots

# the sine bench at one corner, with its figures
sim:
	$(SIGNOFF) sim $(CONFIG) sine --corner $(CORNER)

# any one bench: make bench BENCH=opamp CORNER=ss_cold
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	tclsh tests/all.tcl

test: unit signoff

signoff:
	$(SIGNOFF) run $(CONFIG)

# the committed stimulus; benches refuse a stale copy
codes:
	tclsh benches/codes.tcl

clean:
	rm -rf build spec

# the full 256-code sweep at one corner, nominal devices; not part of CI
linearity-full:
	$(SIGNOFF) sim $(CONFIG) linearity_full --corner $(CORNER) --samples 0

# README plots from the last `make sim` (needs gnuplot)
plots:
	tclsh docs/plots.tcl
