SIGNOFF ?= signoff
CONFIG := signoff/wescaf.toml
CORES ?= $(shell nproc)

.PHONY: all calibrate test unit signoff cosim logic flow cosim-check clean

all: calibrate

# whole circuit at typical, logic in co-simulation
calibrate: cosim
	$(SIGNOFF) sim $(CONFIG) top --corner tt

test: unit signoff

unit:
	python3 -m pytest -q tests flow

# bench times are printed whatever the verdict
signoff: cosim
	status=0; $(SIGNOFF) run $(CONFIG) -j $(CORES) || status=$$?; \
	python3 bench/times.py build/signoff/wescaf/report.json; \
	cat signoff/pending; exit $$status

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

clean:
	rm -rf build
