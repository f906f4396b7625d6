# modchargeamp: charge-sensitive amplifier and shaper channel on sky130A
# Tools: ngspice 45 with d_cosim, signoff, Icarus Verilog (iverilog), Yosys, OpenROAD with its
# flow scripts under FLOW_HOME, Magic, netgen, KLayout, tclsh, python3, patch, rsync, and the
# sky130A kit under PDK_ROOT
SHELL := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

.PHONY: curves sim test test-tools blocks layout layout-png signoff pending results plots crossings scan seq clean function-seq-ss-cold rate agreement noise-rank

sim: layout
	@set -e; for b in pulse noise injector power function; do \
	  signoff sim signoff/modchargeamp.toml $$b --corner tt --samples 0; done

test: test-tools blocks layout signoff

# the capacitor helper's own test, and the run helpers' refusal of a wrong corner
test-tools:
	tclsh tests/capcalc_test.tcl
	bash tests/tools_test.sh
	bash tests/bench_test.sh

# each bench at each corner in its own folder, JOBS at a time; any failure fails the target
JOBS ?= $(shell nproc)
blocks:
	@printf '%s\n' $(foreach b,$(BLOCK_BENCHES),$(foreach c,$(CORNERS),"$(b) $(c)")) | \
	  xargs -P $(JOBS) -L 1 tools/run_block.sh

# each leaf's script in Magic in batch, in build/layout; a GDS is removed first, so a failed
# run leaves none. Leaves with a MIM get the project's extraction (tools/extract_cell.sh).
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES := $(filter-out paint,$(basename $(notdir $(wildcard layout/*.tcl))))
MIM_LEAVES := $(filter mca_csa_core mca_bias,$(LEAVES))
layout:
	@mkdir -p build/layout
	@set -e; for c in $(LEAVES); do echo "layout $$c"; rm -f build/layout/$$c.gds; \
	  (cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$$c.tcl < /dev/null > $$c.log 2>&1) \
	    || { tail -20 build/layout/$$c.log; exit 1; }; \
	  test -s build/layout/$$c.gds || { echo "layout: no build/layout/$$c.gds"; tail -20 build/layout/$$c.log; exit 1; }; done
	@set -e; for c in $(MIM_LEAVES); do tools/extract_cell.sh $$c; done

pending:
	@cat signoff/pending

signoff:
	@set -e; mkdir -p build; for c in $(CONFIGS); do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -qE '^SIGNOFF (PASS|OPEN)' ; done

results:
	python3 tools/results_table.py README.md doc/datasheet.md

# each crossing in its own run, so each row's status there is signoff's own; signoff sim
# exits non-zero on a missed row (the typical-corner rows miss at any other corner), so a run
# counts as failed only when a bench gave no value or ngspice failed
CROSSINGS := $(shell sed -n 's/^name = "\(x_[a-z0-9_]*\)"/\1/p' signoff/modchargeamp.toml benches/crossings.toml)
SIGNOFF_BENCHES := pulse noise linearity injector csa_loop shaper_loop startup power function recovery range_gain rate range_settle range_function
crossings:
	@set -e; mkdir -p build; for x in $(CROSSINGS); do echo "== crossing $$x"; \
	  signoff sim benches/crossings.toml $(SIGNOFF_BENCHES) --corner $$x --samples 0 \
	    --out build/crossings/$$x > build/crossings-$$x.log 2>&1 || true; \
	  grep '^row ' build/crossings-$$x.log; \
	  if grep -qE '^row .*not measured|ngspice: Error' build/crossings-$$x.log || \
	     ! grep -q '^Not a sign-off' build/crossings-$$x.log; then \
	    echo "crossings: a bench did not run at $$x (build/crossings-$$x.log)"; exit 1; fi; done
	python3 tools/crossings_table.py doc/datasheet.md

# the sequencer's rows at their one corner; each run in build/seq
seq:
	signoff sim signoff/modchargeamp.toml seq_bench seq_flow --out build/seq

# the noise bench at 1-5 pF at the five corners and the crossings kept as corners; signoff sim
# exits non-zero on the stretch row, so a run counts as failed only when a value is missing or
# ngspice failed
CURVE_CORNERS := $(CORNERS) $(shell sed -n 's/^name = "\(x_[a-z0-9_]*\)"/\1/p' signoff/modchargeamp.toml)
CURVES_DIR ?= build/curves
CURVES_FLAGS ?=
curves:
	@set -e; mkdir -p $(CURVES_DIR); for c in $(CURVE_CORNERS); do echo "== curves $$c"; \
	  signoff sim signoff/modchargeamp.toml noise --corner $$c --samples 0 -j $(JOBS) $(CURVES_FLAGS) \
	    --at cdet=1p,2p,3p,4p,5p --out $(CURVES_DIR)/enc_cdet_$$c > $(CURVES_DIR)/enc_cdet_$$c.log 2>&1 || true; \
	  grep -E '^noise ' $(CURVES_DIR)/enc_cdet_$$c.log | sed -E 's/: .*[ ,]enc_e=([-0-9.e+]+).*/: enc_e=\1/'; \
	  if [ "$$(grep -cE '^noise [a-z0-9_]+ cdet=[0-9]p: .*enc_e=' $(CURVES_DIR)/enc_cdet_$$c.log)" != 5 ] || \
	     [ "$$(grep -cE '^noise [a-z0-9_]+ cdet=[0-9]p rng=1: .*enc_e=' $(CURVES_DIR)/enc_cdet_$$c.log)" != 5 ] || \
	     grep -qE 'not measured|ngspice: Error' $(CURVES_DIR)/enc_cdet_$$c.log; then \
	    echo "curves: the noise bench did not run at $$c ($(CURVES_DIR)/enc_cdet_$$c.log)"; exit 1; fi; done

# the row runs at tt only; this is the one run of the wait against the slowest start-up
function-seq-ss-cold: layout
	signoff sim signoff/modchargeamp.toml function_seq --corner ss_cold --samples 0 --out build/function_seq_ss_cold

# the noise bench at tt on every leaf's schematic, so the ranking names each device (a drawn
# leaf's devices are ranked together under the leaf in the sign-off run)
noise-rank:
	signoff sim signoff/modchargeamp.toml noise --corner tt --samples 0 --schematic --out build/noise_rank > build/noise_rank.log 2>&1 \
	  || { tail -5 build/noise_rank.log; exit 1; }
	head -25 build/noise_rank/spec/noise/tt/noise_rank.txt

PLOT_PYTHON ?= python3
plots:
	$(PLOT_PYTHON) tools/plots.py

# the model bench at tt for the model's parameters, then its scans at each charge (SCAN_JOBS at
# a time); the plot is drawn and the table kept even when a charge fails, and the target fails
SCAN_JOBS ?= 2
scan: layout
	@rm -rf build/scan && mkdir -p build/scan
	signoff sim signoff/modchargeamp.toml model --corner tt --samples 0 --out build/scan/sim > build/scan/sim.log 2>&1 \
	  || { tail -5 build/scan/sim.log; exit 1; }
	@rc=0; SCAN_JOBS=$(SCAN_JOBS) python3 benches/model.py --long build/scan/sim/spec/model/tt build/scan || rc=$$?; \
	  test -s build/scan/scan.csv && $(PLOT_PYTHON) tools/scan_plot.py build/scan/scan.csv doc/img/model_scurve.png; \
	  test -s build/scan/scan_table.md && python3 tools/scan_table.py build/scan/scan_table.md doc/datasheet.md; \
	  exit $$rc

# the model bench at tt for the model's parameters, then Poisson pulses at each rate in each range
# (benches/model.py --rate); the table goes into the datasheet (tools/model_table.py)
rate: layout
	@rm -rf build/rate && mkdir -p build/rate
	signoff sim signoff/modchargeamp.toml model --corner tt --samples 0 --out build/rate/sim > build/rate/sim.log 2>&1 \
	  || { tail -5 build/rate/sim.log; exit 1; }
	python3 benches/model.py --rate build/rate/sim/spec/model/tt build/rate
	python3 tools/model_table.py rate build/rate/rate_table.md doc/datasheet.md

# the model bench at each corner of the table, then its peaks against the channel's
# (benches/model.py --agreement); signoff sim exits non-zero on the typical-corner rows elsewhere,
# so a corner counts as failed only when a row was not measured
agreement: layout
	@rm -rf build/agreement && mkdir -p build/agreement
	@set -e; for c in tt ss_cold ff_hot; do echo "== model bench at $$c"; \
	  signoff sim signoff/modchargeamp.toml model --corner $$c --samples 0 \
	    --out build/agreement/$$c > build/agreement/$$c.log 2>&1 || true; \
	  if grep -qE '^row .*not measured' build/agreement/$$c.log || ! grep -q '^Not a sign-off' build/agreement/$$c.log; then \
	    tail -5 build/agreement/$$c.log; exit 1; fi; done
	python3 benches/model.py --agreement build/agreement \
	  build/agreement/tt/spec/model/tt build/agreement/ss_cold/spec/model/ss_cold build/agreement/ff_hot/spec/model/ff_hot
	python3 tools/model_table.py agreement build/agreement/agreement_table.md doc/datasheet.md

# the datasheet's picture of each drawn leaf (a Python with the klayout module)
LAYOUT_PYTHON ?= $(PYTHON_EXE)
layout-png: layout
	@set -e; for c in $(LEAVES); do $(LAYOUT_PYTHON) tools/layout_png.py build/layout/$$c.gds doc/img/$${c}_layout.png; done

clean:
	rm -rf build
