# vdac build and checks
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/vdac.toml
CORNER ?= typ
# every configuration in signoff/; check runs them side by side, each with its own log and time
CONFIGS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))

RTL := rtl/vdac_ctrl.sv
COSIM := bench/vdac_ctrl_cosim.sv
FLOW_MAKE = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk NUM_CORES=2
# first line of every recipe that calls the flow, so that a missing flow is named instead of /Makefile
FLOW_CHECK = @test -n "$(FLOW_HOME)" -a -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME ('$(FLOW_HOME)') must \
name the OpenROAD flow scripts' flow folder, the one that holds their Makefile (for example /opt/orfs/flow)" >&2; \
exit 1; }

.PHONY: all deps rtl synth flow layout test function check plots c2c1 crossings clean

all: rtl synth layout

rtl: build/rtl/vdac_ctrl.vvp

build/rtl/vdac_ctrl.vvp: $(RTL) $(COSIM)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

synth: build/synth/vdac_ctrl.spice

# The stock flow's synthesis step alone, into the work folder that flow/run.py places and routes from,
# then its netlist as a SPICE subcircuit of kit cells for the power bench. Yosys's abc hangs on a
# long TMPDIR.
build/synth/vdac_ctrl.spice: $(RTL) flow/config.mk flow/vdac_ctrl.sdc flow/spice.tcl
	$(FLOW_CHECK)
	mkdir -p $(dir $@)
	$(FLOW_MAKE) clean_synth > build/synth/flow_synth.log 2>&1
	TMPDIR=/tmp $(FLOW_MAKE) synth >> build/synth/flow_synth.log 2>&1 \
		|| { tail -30 build/synth/flow_synth.log; exit 1; }
	TMPDIR=/tmp yosys -q -l build/synth/spice.log -c flow/spice.tcl

# the controller placed, routed and timed, as the flow bench runs it
flow: synth
	$(FLOW_CHECK)
	$(PYTHON) flow/run.py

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
