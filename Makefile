# COURT channel: benches, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_1v20_27c
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: sim test pytest layout layout-png signoff clean

sim:
	signoff sim signoff/court.toml channel --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

# The script takes a few seconds, so it always runs: a planted fault patches it in a copy of the project.
layout:
	$(KLAYOUT_PYTHON) layout/court_disc.py build/gds/court_disc.gds

# doc/court_disc_layout.png is generated from the GDS by layout/png.py
layout-png: layout
	klayout -zz -r layout/png.py -rd gds=build/gds/court_disc.gds -rd png=doc/court_disc_layout.png

signoff:
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || status=$$?; \
	  echo "$$config: $$(( ($$(date +%s) - start + 30) / 60 )) min"; \
	  if [ $$status -ne 0 ]; then exit $$status; fi; \
	done

test: pytest layout signoff

clean:
	rm -rf build
