# cumulative-trim-adc build

COSIM_LIBRARIES := build/sar_logic_cosim.so build/walking_one_cosim.so
PYTHON ?= python3

.PHONY: all clean crossed deps gds layout-picture logic logic-bench logic-reset typical unit test

all: $(COSIM_LIBRARIES) gds extract

# vlnggen names the library after the first .v argument and writes it, with its
# Verilator folder, into the working directory.
build/sar_logic_cosim.so: rtl/sar_logic_cosim.v rtl/sar_logic.sv
	mkdir -p build
	rm -rf $@ build/sar_logic_cosim_obj_dir
	cd build && ngspice vlnggen ../rtl/sar_logic_cosim.v ../rtl/sar_logic.sv
	test -f $@

build/walking_one_cosim.so: rtl/walking_one_cosim.v
	mkdir -p build
	rm -rf $@ build/walking_one_cosim_obj_dir
	cd build && ngspice vlnggen ../rtl/walking_one_cosim.v
	test -f $@

# the drawn comparator core: the kit's PCells placed and wired by layout/comparator_core.py
# (KLayout, PDK_ROOT from the environment). Always rebuilt: it takes seconds, and a planted
# layout fault must reach the GDS whatever the files' times.
KLAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

gds:
	mkdir -p build/gds
	$(KLAYOUT_ENV) klayout -zz -r layout/comparator_core.py

# the core extracted by Magic with its fingers merged, which both configurations simulate
.PHONY: extract
extract: gds
	$(PYTHON) layout/extract_comparator_core.py

# doc/comparator_core_layout.png from the GDS (not part of all)
layout-picture: gds
	$(KLAYOUT_ENV) klayout -zz -r layout/plot_comparator_core.py

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# RTL testbench, then the reset test
logic: logic-bench logic-reset

logic-bench:
	@mkdir -p build/tb
	@iverilog -g2012 -Wall -Wno-timescale -o build/tb/sar_logic_tb tb/sar_logic_tb.sv \
	  model/sampler.sv model/cap_dac_model.sv model/comparator_model.sv rtl/sar_logic.sv
	@vvp -n build/tb/sar_logic_tb

logic-reset:
	@mkdir -p build/tb
	@iverilog -g2012 -Wall -Wno-timescale -o build/tb/sar_logic_reset_tb tb/sar_logic_reset_tb.sv rtl/sar_logic.sv
	@vvp -n build/tb/sar_logic_reset_tb

# the converter at typical, printing its codes
typical: deps all
	signoff sim signoff/adc.toml adc --corner tt_1v20_27c --samples 0

# each block's shortest bench at the crossed corners of signoff/crossed.toml, two at a time (not in CI)
CROSSED_CORNERS := x_ss_1v32_m40c x_ff_1v08_85c x_ss_1v08_m40c_bcs x_ff_1v32_85c_wcs
CROSSED_BENCHES := comparator trim_range dac_settling tracking stress

crossed: deps all
	@for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do \
	  echo "$$corner $$bench"; done; done | xargs -P 2 -L 1 sh -c \
	  'signoff sim signoff/crossed.toml $$1 --corner $$0 --samples 0 --out build/crossed/$$0_$$1 \
	   > build/crossed_$$0_$$1.txt 2>&1; echo "$$0 $$1 exit $$?"'
	@cat build/crossed_*.txt

unit: deps
	$(PYTHON) -m pytest -q tests

# unit tests, then both configurations whole; only a last line of SIGNOFF PASS is signed off
test: deps all
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; status=$$?; \
	echo "phase unit tests: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); signoff run signoff/comparator.toml; status=$$?; \
	echo "phase signoff run comparator: $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); signoff run signoff/adc.toml; adc=$$?; \
	echo "phase signoff run adc: $$(( $$(date +%s) - start )) s"; \
	[ $$status -eq 0 ] && [ $$adc -eq 0 ]

clean:
	rm -rf $(COSIM_LIBRARIES) build/sar_logic_cosim_obj_dir build/walking_one_cosim_obj_dir build/tb
