# jelsa-sizer build

ROOT := $(CURDIR)
SYSTEM_PYTHON := $(shell command -v python3)
VENV := $(ROOT)/build/venv
PYTHON ?= $(VENV)/bin/python
# Put the environment first on PATH, so that signoff's bench scripts run its python3
export PATH := $(VENV)/bin:$(PATH)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM := xschem -n -s -q -x --rcfile $(ROOT)/xschem/xschemrc
BENCHES := tb_comparator_noise tb_comparator_tdec tb_comparator_sampling tb_comparator_static tb_comparator_source tb_mim_mc tb_dac_settle

.DELETE_ON_ERROR:

.PHONY: all venv tables sizing netlists layout test pytest check-guard-ring check-shaping signoff clean

all: venv tables netlists sizing layout

# Make the Python environment with the package and its test extra; `build/venv/bin/jelsa` is the command
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(SYSTEM_PYTHON) -m venv --system-site-packages $(VENV)
	PIP_DISABLE_PIP_VERSION_CHECK=1 $(VENV)/bin/pip install -q -e '.[test]' < /dev/null
	touch $@

# Build the gm/ID tables into the cache (JELSA_CACHE, or ~/.cache/jelsa); a cached table loads in about a second
tables: venv
	PYTHONPATH=src $(PYTHON) -m jelsa tables --kit sky130A --devices g5v0d10v5
	PYTHONPATH=src $(PYTHON) -m jelsa tables --kit sky130A --devices 01v8

# Size the DAC, and hold the committed sizing to the command's output
sizing: build/sizing/dac.json

build/sizing/dac.json: $(wildcard src/jelsa/*.py) signoff/adc_core.limits.toml build/xschem/tb_mim_mc.spice | tables
	@mkdir -p build/sizing
	$(PYTHON) -m jelsa size dac --bits 12 --ef-order 1 --osr 16 --output $@
	@cmp -s $@ sizing/dac.json || { echo "sizing/dac.json differs from the output of jelsa size dac in $@"; exit 1; }

# Netlist the schematics and testbenches
netlists: build/xschem/comparator.spice build/xschem/dac.spice $(BENCHES:%=build/xschem/%.spice)

build/xschem/comparator.spice: xschem/comparator.sch xschem/comparator.sym xschem/xschemrc sizing/comparator.json
	@mkdir -p build/xschem $(HOME)/.xschem
	cd build/xschem && $(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(ROOT)/build/xschem $(ROOT)/$<

DAC_CELLS := dac dac_bank dac_sw lshift

build/xschem/dac.spice: $(DAC_CELLS:%=xschem/%.sch) $(DAC_CELLS:%=xschem/%.sym) xschem/xschemrc sizing/dac.json
	@mkdir -p build/xschem $(HOME)/.xschem
	cd build/xschem && $(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(ROOT)/build/xschem $(ROOT)/$<

build/xschem/tb_%.spice: xschem/tb_%.sch xschem/comparator.sch xschem/comparator.sym xschem/xschemrc sizing/comparator.json
	@mkdir -p build/xschem $(HOME)/.xschem
	cd build/xschem && $(XSCHEM) --tcl 'set undo_type memory' -o $(ROOT)/build/xschem $(ROOT)/$<

# Draw the layout
layout: build/gds/comparator.gds

build/gds/comparator.gds: layout/comparator.tcl layout/lib.tcl sizing/comparator.json build/xschem/comparator.spice
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/comparator.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@echo "wrote $@"

# Extract the comparator with wire resistance on every net but the supplies. signoff extract writes
# Magic's c netlist only while the cell names no netlist of its own, so comparator_rc is emptied there.
.PHONY: extracted
all: extracted
extracted: build/extracted/comparator_rc.spice

build/extracted/comparator_rc_full.spice: build/gds/comparator.gds build/xschem/comparator.spice layout/extract_rc.tcl src/jelsa/rcnetlist.py
	signoff extract signoff/adc_core.toml -D comparator_rc= comparator
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/extract_rc.tcl > build/extract_rc.log 2>&1 || { tail -20 build/extract_rc.log; exit 1; }
	@grep '^extract_rc:' build/extract_rc.log
	PYTHONPATH=src $(PYTHON) -m jelsa.rcnetlist build/extracted/comparator_rc/comparator.spice build/extracted/comparator.spice -o $@

# Merge the fingers and fold the wiring resistors into the netlist that signoff simulates
build/extracted/comparator_rc.spice: build/extracted/comparator_rc_full.spice src/jelsa/rcreduce.py src/jelsa/rcnetlist.py
	PYTHONPATH=src $(PYTHON) -m jelsa.rcreduce $< -o $@

# Tests and sign-off
test: all pytest test-rtl check-guard-ring check-shaping signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

check-guard-ring: build/gds/comparator.gds
	PYTHONPATH=src $(PYTHON) -m jelsa.guardring build/gds/comparator.gds --cell comparator

# Hold the model's shaping gain on the fixture weights to the sfdr_gain row
check-shaping:
	PYTHONPATH=src $(PYTHON) -m jelsa.shapingcheck

# Write the control's test vectors from the model
build/rtl/vectors.txt: sizing/dac.json $(wildcard src/jelsa/*.py)
	PYTHONPATH=src $(PYTHON) -m jelsa model --vectors $@

# Run the SAR and EF control against the model's vectors
RTL_VECTORS ?= build/rtl/vectors.txt

# The comparator decides 12 ns after CLKC rises, and in a second run 17.5 ns after it, so that a
# control reading the decision before the end of the evaluate window fails
RTL_TDEC := 12 17.5

.PHONY: test-rtl
test-rtl: $(RTL_TDEC:%=build/rtl/tb_sar_ef_ctrl_%.vvp) $(RTL_VECTORS)
	for tdec in $(RTL_TDEC); do vvp -n build/rtl/tb_sar_ef_ctrl_$$tdec.vvp +vectors=$(RTL_VECTORS) || exit 1; done

build/rtl/tb_sar_ef_ctrl_%.vvp: rtl/sar_ef_ctrl.v rtl/tb_sar_ef_ctrl.v sizing/dac.json src/jelsa/rtlparams.py
	@mkdir -p build/rtl
	flags=$$(PYTHONPATH=src $(PYTHON) -m jelsa.rtlparams sizing/dac.json --top tb_sar_ef_ctrl) && \
	iverilog -g2012 -Wall $$flags -Ptb_sar_ef_ctrl.TDEC=$* -s tb_sar_ef_ctrl -o $@ rtl/sar_ef_ctrl.v rtl/tb_sar_ef_ctrl.v

signoff: all
	signoff run signoff/adc_core.toml
	signoff run signoff/csa.toml

clean:
	rm -rf build/xschem build/gds build/layout build/signoff build/extracted build/rtl build/firstcut build/sizing build/mimmc
