# Sawnec: build and sign-off targets. `make check` is what CI runs (.ci/run calls it).
# signoff (the project's sign-off command) judges; the benches, cells and model are this project's.

SHELL := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
MAIN := signoff/sawnec.toml
BENCHES := modulator ncgain track comparator opamp_loop opamp_swing buffer_loop startup psrr noise phases dac
CORNERS := tt slow cold fast
BENCH ?=
CORNER ?= tt
JOBS ?= $(shell nproc)
# The runs outside CI share the machine, so they take two cores unless JOBS is given.
SHARED_JOBS := $(if $(filter command line environment,$(origin JOBS)),$(JOBS),2)

.PHONY: help check test demo sim crossings mismatch ron sweeps layout lock clean

help:
	@echo "make check                    all of CI: the tests, qcore's layout, signoff run on every configuration, the pending list"
	@echo "make test                     the tests of the benches' measurement scripts and the layout's coupling table"
	@echo "make demo                     the whole modulator on transistors at typical, with its figures"
	@echo "make sim BENCH=name CORNER=c  one bench at one corner (benches: $(BENCHES); corners: $(CORNERS))"
	@echo "make crossings                each block's shortest bench at the crossings outside the locked corners"
	@echo "make mismatch                 the comparator and psrr benches over 30 fixed seeds at tt and cold"
	@echo "make ron                      the mid-rail switches' on-resistance at cold, recorded in docs/ron-cold.md"
	@echo "make sweeps                   the whole core's long cases (overload, start states, NC_OFF toggled) at tt"
	@echo "make layout                   qcore's GDS (build/layout) and docs/qcore-layout.png"
	@echo "make lock                     compare the locked files with ../shared/lock"

# Every configuration of kind models or analog is run whole; a configuration that is only included (the locked
# limits) is not one to run. The verdict is signoff's last line: only SIGNOFF PASS is signed off; SIGNOFF OPEN
# means that everything that failed stands in signoff/pending. FAIL or ERROR fails the target.
check: test layout
	@mkdir -p build; status=0; \
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "=== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) 2>&1 | tee build/check-$$(basename $$config .toml).txt; \
	  verdict=$$(tail -n 1 build/check-$$(basename $$config .toml).txt); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	done; \
	echo "=== signoff/pending: what is not met or not built yet"; \
	cat signoff/pending; \
	exit $$status

# The benches' own measurement code (loop fit, start-up bounds, the layout's coupling table), without a simulator.
test:
	@echo "=== tests of the measurement scripts"
	python3 -m pytest -q tests

demo:
	signoff sim $(MAIN) modulator --corner tt

sim:
	@if [ -z "$(filter $(BENCH),$(BENCHES))" ] || [ -z "$(BENCH)" ]; then \
	  echo "make sim: unknown bench '$(BENCH)'; the benches are: $(BENCHES)"; exit 2; fi
	@if [ -z "$(filter $(CORNER),$(CORNERS))" ]; then \
	  echo "make sim: unknown corner '$(CORNER)'; the corners are: $(CORNERS)"; exit 2; fi
	signoff sim $(MAIN) $(BENCH) --corner $(CORNER)

# Outside CI: writes build/crossings/crossings.toml and records the figures in docs/crossings.md.
crossings:
	python3 benches/crossings.py --jobs $(SHARED_JOBS)

# Outside CI: 30 fixed-seed mismatch samples at tt and cold, recorded in docs/mismatch.md.
mismatch:
	python3 benches/mismatch.py --jobs $(SHARED_JOBS)

# Outside CI: each mid-rail switch of qcore and the DAC over 0.2 to 1.0 V at cold, recorded in docs/ron-cold.md.
ron:
	python3 benches/ron.py

# Outside CI: overload recovery from +-1.2 FS, start from the rails and from the bubble state, NC_OFF toggled
# while converting; recorded in docs/sweeps.md. CORNER picks another locked corner.
sweeps:
	python3 benches/sweeps.py --corner $(CORNER) --jobs $(SHARED_JOBS)

# The drawn qcore; both configurations simulate its extraction.
layout:
	@mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/qcore.py

lock:
	signoff lock

clean:
	rm -rf build
