# ------------------------------------------------------------------------------
# Makefile : Algip pixel simulation, layout, tests and sign-off
# ------------------------------------------------------------------------------
PYTHON     ?= python3
PYTHON_EXE ?= python3
SIGNOFF    ?= signoff
CONFIG     := signoff/pixel.toml
PITCH_UM2   := 3025
RESERVE_UM2 := 300

.PHONY: sim test pytest build layout signoff area crossings packet-path packet-still \
        noise-share frame-dark frame-code63 frame-10ms clean

# pixel at typical from INIT, current sweep at code 27
sim: build
	$(SIGNOFF) sim $(CONFIG) count --corner tt

test: pytest build signoff

pytest:
	$(PYTHON) -m pytest -q measure/tests

# what the benches read from build/: the drawn core's GDS
build: layout

# the core (ctia and comparator) drawn by its klayout.db script, and its plot
layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/core.py build/layout/core.gds > build/layout.log
	cat build/layout.log
	$(PYTHON_EXE) layout/plot.py build/layout/core.gds build/layout/core_layout.png

signoff:
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run $(CONFIG)
	@echo "== signoff/pending (open rows)"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || true

# counted footprints and the drawn core's box against the pitch less the reserve (DR-10, DR-12)
area: layout
	$(PYTHON) measure/area.py --cells cells --budget $$(( $(PITCH_UM2) - $(RESERVE_UM2) )) \
	  --core-log build/layout.log --counter build/flow/counter_area_um2 bias_ref dac6 oneshot

# the blocks' shortest benches at the crossings of the specification's ranges, outside CI
crossings:
	$(SIGNOFF) run signoff/crossings.toml

# the pin-level packet against the charge through its switches, once at tt (DR-16)
packet-path:
	$(SIGNOFF) sim $(CONFIG) packet_path --corner tt --schematic

# the packet's cycle mean against the chopper held still, five seeds at tt (DR-2)
packet-still: build
	$(SIGNOFF) sim $(CONFIG) packet --corner tt --samples 5 --out build/packet-still/chopped
	$(SIGNOFF) sim $(CONFIG) packet --corner tt --samples 5 --at chop_hold=1 --out build/packet-still/held

# the chopper switches' share of the output noise, by device name on the schematic (DR-13)
noise-share:
	$(SIGNOFF) sim $(CONFIG) noise --corner tt --schematic --at chop_share=1

# frame start in the dark, 30 seeds at tt and ss_cold (DR-1); several CPU-hours, result recorded
frame-dark: build
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) frame_start --corner tt,ss_cold --samples 30 \
	    --at idet=50p --at code=0 --out build/frame-dark > build/frame-dark.log 2>&1; \
	    status=$$?; cat build/frame-dark.log; exit $$status

# the chopped packet over a 10 ms frame at ff_hot, 50 pA, code 0 (DR-2); hours of CPU, result recorded
frame-10ms: build
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) frame_10ms --corner ff_hot --at idet=50p --at code=0 \
	    --out build/frame-10ms > build/frame-10ms.log 2>&1; \
	    status=$$?; cat build/frame-10ms.log; exit $$status

# code 63 at ss_cold on the seed with the largest pair error at 10 nA, code 27 (DR-14):
# the worst seed's own deck, rerun with only the code changed
frame-code63: build
	test -d build/frame-10n/spec/frame_start || $(SIGNOFF) sim $(CONFIG) frame_start \
	    --corner ss_cold --samples 30 --at idet=10n --at code=27 --out build/frame-10n
	worst=$$(grep -H '^pair_err_pct ' build/frame-10n/spec/frame_start/ss_cold*sample_*/run.log \
	    | sort -t= -k2 -g | tail -1 | cut -d: -f1 | xargs dirname); \
	rm -rf build/frame-code63 && mkdir -p build/frame-code63 && \
	sed -E 's/^\.param code *= *27(\.0)?$$/.param code = 63/' $$worst/run.sp > build/frame-code63/run.sp && \
	cp $$worst/cells.spice build/frame-code63/ && \
	grep -o 'seed=[0-9]*' $$worst/run.sp | head -1 > build/frame-code63/result.txt && \
	cd build/frame-code63 && SPICE_USERINIT_DIR=$(abspath build/frame-10n/spice) PDK=ihp-sg13g2 \
	    ngspice -b run.sp > run.log 2>&1; status=$$?; \
	grep -E '^(first_ratio|pair_err_pct|pulses_in_init|vint_over_mv|second_ratio) ' run.log >> result.txt; \
	cat result.txt; exit $$status

clean:
	rm -rf build
