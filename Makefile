# vdac build and checks
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/vdac.toml
CORNER ?= typ
# every configuration in signoff/; check runs them side by side, each with its own log and time
CONFIGS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))

RTL := rtl/vdac_ctrl.sv
COSIM := bench/vdac_ctrl_cosim.sv

.PHONY: all deps rtl synth layout test function check plots c2c1 crossings clean

all: rtl synth layout

rtl: build/rtl/vdac_ctrl.vvp

build/rtl/vdac_ctrl.vvp: $(RTL) $(COSIM)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

synth: build/synth/vdac_ctrl.spice

# Yosys's abc hangs on a long TMPDIR
build/synth/vdac_ctrl.spice: $(RTL) flow/synth.tcl flow/spice_netlist.py
	mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c flow/synth.tcl
	$(PYTHON) flow/spice_netlist.py build/synth/vdac_ctrl.json \
		$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $@

layout: build/layout/vdac_core.gds

# The kit's PCell library writes its preprocessed modules under TMPDIR by fixed names,
# so parallel builds (sign-off faults) each get a folder of their own.
build/layout/vdac_core.gds: layout/vdac_core.py
	mkdir -p $(dir $@)
	tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
		klayout -zz -r layout/vdac_core.py -rd out=$@; status=$$?; rm -rf $$tmp; exit $$status

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# main job: the whole macro converting at one corner
function: deps all
	$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER)

test: deps
	$(PYTHON) -m pytest -q tests

check: deps all test
	$(MAKE) --no-print-directory -j$(words $(CONFIGS)) -Otarget $(addprefix signoff-,$(CONFIGS))

signoff-%:
	@mkdir -p build/ci
	@start=$$(date +%s); status=0; \
	$(SIGNOFF) run signoff/$*.toml > build/ci/$*.log 2>&1 || status=$$?; \
	cat build/ci/$*.log; \
	echo "== signoff/$*.toml: exit $$status after $$(( $$(date +%s) - start )) s"; \
	exit $$status

# datasheet plots from the last whole run
plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py build/signoff/vdac

# runs outside CI, recorded in doc/c2c1.rst and doc/crossings.rst
c2c1: deps
	$(PYTHON) -m meas.sweeps.c2c1
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) -m meas.sweeps.c2c1 --plot doc/c2c1.png

crossings: deps all
	$(PYTHON) -m meas.sweeps.crossings

clean:
	rm -rf build
