# stopstart_qvco: thin targets; each calls signoff, a deck or a script that a reader can also run
# by hand. `signoff` is a required tool (see README).
CORNER ?= tt
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: wake quad tune pd directed test check layout model datasheet

# the main job: the wake bench at one corner, nominal devices
wake:
	$(SIGNOFF) sim signoff/qvco.toml wake --corner $(CORNER) --samples 0

# the wake bench over the fixed-seed mismatch samples at the typical corner
quad:
	$(SIGNOFF) sim signoff/qvco.toml wake --corner tt --samples 10

tune:
	$(SIGNOFF) sim signoff/qvco.toml tune --corner $(CORNER) --samples 0

pd:
	$(SIGNOFF) sim signoff/qvco.toml pd --corner $(CORNER) --samples 0

# the design review's directed runs at tt (coupling sense and lock range, seed window, one core's
# common-source second harmonic); their figures are recorded in doc/design_review.rst
directed:
	$(SIGNOFF) sim benches/directed.toml coupling --corner tt --samples 0 --at tq=2e-11
	$(SIGNOFF) sim benches/directed.toml coupling --corner tt --samples 0 --at tq=1.35e-10
	$(SIGNOFF) sim benches/directed.toml coupling --corner tt --samples 0 --at dcq=3e-15
	$(SIGNOFF) sim benches/directed.toml coupling --corner tt --samples 0 --at dcq=1e-14
	$(SIGNOFF) sim benches/directed.toml coupling --corner tt --samples 0 --at vt=0.35
	$(SIGNOFF) sim benches/directed.toml cs2f --corner tt --samples 0 --at iref=3e-5,5e-5,7e-5,9e-5,1.2e-4

test:
	$(PYTHON) -m pytest -q tests

# the README's test command: tests, then signoff run, whole, on each configuration in signoff/
check: test
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' \
	    || { echo "make check: $$c did not end SIGNOFF PASS or OPEN"; exit 1; }; \
	done

layout model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1
