SIGNOFF ?= signoff
CONFIG := signoff/wescaf.toml
CORES ?= $(shell nproc)

.PHONY: all calibrate test unit signoff cosim logic flow cosim-check crossings clean layout extract

all: calibrate

# whole circuit at typical, logic in co-simulation
calibrate: cosim extract
	$(SIGNOFF) sim $(CONFIG) top --corner tt

test: unit signoff

unit:
	python3 -m pytest -q tests flow

# bench times are printed whatever the verdict
signoff: cosim extract
	status=0; \
	$(SIGNOFF) run signoff/core.toml -j $(CORES) || status=$$?; \
	$(SIGNOFF) run $(CONFIG) -j $(CORES) || status=$$?; \
	python3 bench/times.py build/signoff/core/report.json; \
	python3 bench/times.py build/signoff/wescaf/report.json; \
	cat signoff/pending; exit $$status

# drawn core
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl ip/cdccc.spice
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/core.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }

# Magic's extraction with each device's fingers joined again, as in the schematic
extract: build/extracted/core_merged.spice

build/extracted/core_merged.spice: build/layout/core.gds ip/core.spice ip/cdccc.spice layout/merge_fingers.py
	$(SIGNOFF) extract layout/extract.toml core
	python3 layout/merge_fingers.py build/extracted/core.spice $@

# picture of the drawn core for the datasheet
doc/layout.png: build/layout/core.gds layout/render.py
	$(PYTHON_EXE) layout/render.py build/layout/core.gds $@

# logic compiled for d_cosim
cosim: build/cosim/wescaf_cal.vvp

build/cosim/wescaf_cal.vvp: rtl/wescaf_cal.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ -s wescaf_cal rtl/wescaf_cal.sv

logic:
	bash bench/logic.sh
	bash bench/logic_reset.sh

flow:
	bash bench/flow.sh

# hand check at tt, reads /tmp/wescaf/header_tt.spice
cosim-check: cosim
	ngspice -b bench/cosim_check.sp

# each block's shortest bench at the crossing corners, kept out of CI
CROSSINGS := runs/crossings/wescaf_crossings.toml
CROSSING_CORNERS := xs_cold,xf_hot_low,xs_rc_low,xf_rc_high,xt_hot_rc_low,xsf_cold,xsf_hot_rc_low
CROSSING_BENCHES := step startup loops headroom trim

crossings: cosim extract
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j 3 \
	    --out build/crossings/$$bench > build/crossings/$$bench.txt 2>&1; \
	  cat build/crossings/$$bench.txt; \
	done

# ratio at code 32 under mismatch at typical and at fs_hot, kept out of CI
RATIO := runs/ratio/wescaf_ratio.toml

.PHONY: ratio-mismatch
ratio-mismatch: extract
	$(SIGNOFF) sim $(RATIO) ratio --corner tt,fs_hot --samples 50 -j 3 --out build/ratio
	python3 bench/ratio.py build/ratio/spec/values.csv

# range 1 records at the five corners, kept out of CI
LOW_CORNERS := tt,ss_cold,ss_hot,ff_cold,fs_hot
JOBS ?= 3

.PHONY: startup-low thd-low headroom-low ratio-mismatch-low
startup-low: extract
	$(SIGNOFF) sim $(CONFIG) startup --corner $(LOW_CORNERS) --at range=1 --at code=0,63 --samples 0 -j $(JOBS) \
	  --out build/startup_low | tee build/startup_low.txt

thd-low: extract
	WESCAF_TONE_LOW=1 $(SIGNOFF) sim $(CONFIG) trim --corner $(LOW_CORNERS) --at range=1 --samples 0 -j $(JOBS) \
	  --out build/thd_low | tee build/thd_low.txt

headroom-low: extract
	$(SIGNOFF) sim $(CONFIG) headroom --corner ss_cold --at range=1 --at code=63 --samples 0 --schematic --out build/headroom_low

ratio-mismatch-low: extract
	$(SIGNOFF) sim $(RATIO) ratio --corner tt --at range=1 --samples 50 -j $(JOBS) --out build/ratio_low
	python3 bench/ratio.py build/ratio_low/spec/values.csv

clean:
	rm -rf build
