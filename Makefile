# ------------------------------------------------------------------------------
# Makefile : Algip pixel simulation, tests and sign-off
# ------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/pixel.toml
PITCH_UM2   := 3025
RESERVE_UM2 := 300

.PHONY: sim test pytest signoff area packet-path clean

# pixel at typical from INIT, current sweep at code 27
sim:
	$(SIGNOFF) sim $(CONFIG) count --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q measure/tests

signoff:
	$(SIGNOFF) run $(CONFIG)
	@echo "== signoff/pending (open rows)"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || true

# the pin-level packet against the charge through its switches, once at tt (DR-16)
packet-path:
	$(SIGNOFF) sim $(CONFIG) packet_path --corner tt --schematic

# counted footprints against the pitch less the reserve (DR-10, DR-12)
area:
	$(PYTHON) measure/area.py --cells cells --budget $$(( $(PITCH_UM2) - $(RESERVE_UM2) )) \
	  --counter build/flow/counter_area_um2 bias_ref dac6 oneshot ctia comparator

clean:
	rm -rf build
