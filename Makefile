# cumulative-trim-adc build

COSIM_LIBRARIES := build/sar_logic_cosim.so build/walking_one_cosim.so
PYTHON ?= python3

.PHONY: all clean crossed deps extract gds layout-pictures logic logic-bench logic-reset typical unit test FORCE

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

# drawn cells: one script a cell in layout/ on the helpers of layout/cells.py (KLayout, PDK_ROOT
# from the environment), Magic's extraction with fingers merged, and a picture. GDS and extraction
# are always rebuilt: they take seconds to minutes, and a planted layout fault must reach them
# whatever the files' times.
KLAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN := $(filter-out cells extract plot,$(basename $(notdir $(wildcard layout/*.py))))

gds: $(DRAWN:%=build/gds/%.gds)

extract: $(DRAWN:%=build/extracted/%_merged.spice)

build/gds/%.gds: layout/%.py layout/cells.py FORCE
	@mkdir -p build/gds
	$(KLAYOUT_ENV) CELL_GDS=$@ klayout -zz -r $<

build/extracted/%_merged.spice: build/gds/%.gds circuits/%.spice layout/extract.py FORCE
	$(PYTHON) layout/extract.py $*

# the documents' pictures (not part of all)
layout-pictures: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds layout/plot.py
	$(KLAYOUT_ENV) klayout -zz -rd cell=$* -r layout/plot.py

FORCE:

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

# unit tests, then every configuration in signoff/ whole, the converter last; only a last line of
# SIGNOFF PASS is signed off. signoff/crossed.toml is the crossed-corner run of make crossed.
CONFIGURATIONS := $(filter-out signoff/adc.toml signoff/crossed.toml %.limits.toml,$(sort $(wildcard signoff/*.toml))) signoff/adc.toml

test: deps all
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; status=$$?; \
	echo "phase unit tests: $$(( $$(date +%s) - start )) s"; exit $$status
	@failed=0; for configuration in $(CONFIGURATIONS); do \
	  start=$$(date +%s); signoff run $$configuration || failed=1; \
	  echo "phase signoff run $$configuration: $$(( $$(date +%s) - start )) s"; \
	done; exit $$failed

clean:
	rm -rf $(COSIM_LIBRARIES) build/sar_logic_cosim_obj_dir build/walking_one_cosim_obj_dir build/tb
