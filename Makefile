# stopstart_qvco
# Thin targets: each calls signoff, a deck or a script that you can also run by hand.
CORNER ?= tt
SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT ?= klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS4 := tt,slow_cold,slow_hot,fast_hot
CROSSINGS := x_slow_cold_hv,x_fast_hot_lv,x_ss_bcs,x_ff_wcs

.PHONY: wake quad tune pd vtune dfda crossings directed layout layout-report test check model datasheet tunecurve

# The macro's benches run on the drawn core's extracted netlist, so they need its GDS, and the
# wake bench co-simulates the sequencer from its compiled image.
GDS := build/layout/qvco_cores.gds
VVP := build/qvco_seq.vvp

# the wake bench at one corner, nominal devices
wake: $(GDS) $(VVP)
	$(SIGNOFF) sim signoff/qvco.toml wake --corner $(CORNER) --samples 0 --out build/wake-$(CORNER)

# mismatch: 50 samples at tt at VTUNE 0.2, 0.4 and 0.6 V, ten at slow_hot, and 20 each at fast_hot
# and at ff, 1.32 V, -40 C (fast_hot's process, supply and passives, cold), where the coupling is
# weakest. Every run goes ahead when an earlier one misses a row; the target fails if any did.
quad: $(GDS) $(VVP)
	@status=0; \
	$(SIGNOFF) sim signoff/qvco.toml wake --corner tt --samples 50 --at vtune_v=0.2,0.4,0.6 --out build/quad-tt || status=1; \
	$(SIGNOFF) sim signoff/qvco.toml wake --corner slow_hot --samples 10 --out build/quad-slow_hot || status=1; \
	$(SIGNOFF) sim signoff/qvco.toml wake --corner fast_hot --samples 20 --out build/quad-fast_hot || status=1; \
	$(SIGNOFF) sim signoff/qvco.toml wake --corner fast_hot --at temp=-40 --samples 20 --out build/quad-fast_cold || status=1; \
	exit $$status

tune: $(GDS)
	$(SIGNOFF) sim signoff/qvco.toml tune --corner $(CORNER) --samples 0 --out build/tune-$(CORNER)

pd: $(GDS)
	$(SIGNOFF) sim signoff/qvco.toml pd --corner $(CORNER) --samples 0 --out build/pd-$(CORNER)

# the coupled cores at VTUNE 0.1 to 1.1 V in 0.1 V steps, four corners
vtune:
	$(SIGNOFF) sim benches/blocks.toml cores --corner $(CORNERS4) --samples 0 \
	  --at vt=0.1,0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9,1.0,1.1 --out build/vtune

# one core's frequency against its swing over VTUNE, at tt and fast_hot
dfda:
	$(SIGNOFF) sim benches/blocks.toml core1 --corner tt,fast_hot --samples 0 --out build/dfda

# each block's shortest bench at the crossings of the specification's ranges
crossings:
	$(SIGNOFF) sim benches/blocks.toml seed bias vbloop det buf cores --corner $(CROSSINGS) \
	  --samples 0 --out build/crossings

# one core's common-source second harmonic against its swing
directed:
	$(SIGNOFF) sim benches/directed.toml cs2f --corner tt --samples 0 \
	  --at iref=3e-5,5e-5,7e-5,9e-5,1.2e-4 --out build/directed

.PHONY: seq flow

# the sequencer's testbench and reset test in Icarus
seq:
	$(SIGNOFF) sim signoff/qvco.toml seq --corner tt --out build/seq

# the sequencer through the OpenROAD flow, timed at the slow and fast corners
flow:
	$(SIGNOFF) sim signoff/qvco.toml flow --corner tt --out build/flow

# the drawn core, build/layout/qvco_cores.gds: always redrawn by `make layout`, and redrawn for
# the benches above when its script or netlist is newer
layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/qvco_cores.py

# the drawn core's wiring on its critical nets against the budgets, from signoff's extraction
layout-report: layout
	$(SIGNOFF) extract signoff/qvco_cores.toml qvco_cores
	$(PYTHON) layout/qvco_cores_report.py build/extracted/qvco_cores.spice

$(GDS): layout/qvco_cores.py ip/qvco_cores.sp
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/qvco_cores.py

$(VVP): rtl/qvco_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/qvco_seq.sv

test:
	$(PYTHON) -m pytest -q tests

# the test command: tests, the drawn core, then signoff run, whole, on each configuration. The
# configurations run side by side (the drawn core's DRC is one long single-thread job); each log
# is printed once its run ends, and each must end SIGNOFF PASS or OPEN.
check: test layout $(VVP)
	@set -e; for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); echo "== signoff run $$c (log build/signoff-$$n.log)"; \
	  $(SIGNOFF) run $$c > build/signoff-$$n.log 2>&1 & \
	done; wait; \
	status=0; for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); echo "== signoff run $$c"; cat build/signoff-$$n.log; \
	  tail -n 1 build/signoff-$$n.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' \
	    || { echo "make check: $$c did not end SIGNOFF PASS or OPEN"; status=1; }; \
	done; exit $$status

# the model of wake time, quadrature error and phase noise at one corner, with the transistors'
# own wake for comparison (the model bench, about 6 CPU-minutes at tt)
model: $(GDS)
	$(SIGNOFF) sim signoff/qvco.toml model --corner $(CORNER) --samples 0 --out build/model-$(CORNER)

# the datasheet from the extracted sign-off run (RUNS), made at commit COMMIT, and the tuning
# curves; add SCHEMATIC=<folder of signoff sim ... --schematic> for the schematic column
RUNS ?= build/signoff/qvco
COMMIT ?= $(shell git rev-parse --short HEAD)
SCHEMATIC ?=
datasheet:
	$(PYTHON) -m qvco.datasheet $(RUNS) --commit $(COMMIT) $(addprefix --schematic ,$(SCHEMATIC))

# frequency against VTUNE on the extracted core at the four corners, for the datasheet (about
# 45 CPU-minutes, two runs at a time)
tunecurve: $(GDS)
	$(SIGNOFF) sim benches/tunecurve.toml tunecurve --corner $(CORNERS4) --samples 0 -j 2 \
	  --out build/tunecurve
