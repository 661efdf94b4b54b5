# cumulative-trim-adc build

COSIM_LIBRARIES := build/sar_logic_cosim.so build/walking_one_cosim.so
PYTHON ?= python3

.PHONY: all clean deps logic logic-bench logic-reset typical unit test

all: $(COSIM_LIBRARIES)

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

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# RTL testbench, then the reset test
logic: logic-bench logic-reset

logic-bench:
	@mkdir -p build/tb
	@iverilog -g2012 -Wall -Wno-timescale -o build/tb/sar_logic_tb tb/sar_logic_tb.sv rtl/sar_logic.sv
	@vvp -n build/tb/sar_logic_tb

logic-reset:
	@mkdir -p build/tb
	@iverilog -g2012 -Wall -Wno-timescale -o build/tb/sar_logic_reset_tb tb/sar_logic_reset_tb.sv rtl/sar_logic.sv
	@vvp -n build/tb/sar_logic_reset_tb

# the converter at typical, printing its codes
typical: deps all
	signoff sim signoff/adc.toml adc --corner tt_1v20_27c

unit: deps
	$(PYTHON) -m pytest -q tests

# unit tests, then the whole sign-off; only a last line of SIGNOFF PASS is signed off
test: deps all
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; status=$$?; \
	echo "phase unit tests: $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); signoff run signoff/adc.toml; status=$$?; \
	echo "phase signoff run: $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf $(COSIM_LIBRARIES) build/sar_logic_cosim_obj_dir build/walking_one_cosim_obj_dir build/tb
