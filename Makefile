#-----------------------------------------------------------------------
# Makefile  build, simulation and test of the readout channel
#-----------------------------------------------------------------------
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS     := preamp shaper disc_amp comparator bias
NETLISTS  := $(CELLS:%=build/spice/%.spice) build/spice/ctrl.spice
LVS_CELLS := shaper preamp bias
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
             $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CORNER    ?= tt
TEMP      ?= 27
VDD       ?= 1.8

export TMPDIR := /tmp

.PHONY: all build lvs gds layout probe sim noise model model-typical rate flow plots test \
        unit ctrl-test loop-test probe-test writer-test measure-test model-test logic-test \
        command-test plots-test signoff corners clean

all: build

#-----------------------------------------------------------------------
# Netlists
#-----------------------------------------------------------------------
build: $(NETLISTS) lvs

build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/spice \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $<
	tclsh scripts/check_netlist.tcl $@ $*

# Probes shorted and wire estimates dropped: the reference for LVS.
lvs: $(LVS_CELLS:%=build/lvs/%.spice)

build/lvs/%.spice: xschem/%.sch build/spice/%.spice
	@mkdir -p build/lvs $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/lvs \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_ignore 1' $<
	tclsh scripts/check_netlist.tcl $@ $* build/spice/$*.spice

build/ctrl/ctrl_synth.v: rtl/ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p build/ctrl
	yosys -q -c scripts/synth_ctrl.tcl

build/spice/ctrl.spice: build/ctrl/ctrl_synth.v scripts/ctrl_spice.tcl
	@mkdir -p build/spice
	tclsh scripts/ctrl_spice.tcl

#-----------------------------------------------------------------------
# Drawn shaper
#-----------------------------------------------------------------------
# The designer's quick loop. Shorted dummies are dropped from the
# extracted netlist before netgen, as signoff's own LVS does.
MAGIC     := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_DRC := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A.lydrc
NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

gds: build/lvs/shaper.spice
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/shaper.tcl > draw.log 2>&1 \
	  || { tail -20 draw.log; exit 1; }
	@grep '^shaper:' build/layout/draw.log

layout: gds
	cd build/layout && $(MAGIC) ../../layout/check.tcl > check.log 2>&1 \
	  || { tail -20 check.log; exit 1; }
	@grep -q '^magic drc: 0 errors' build/layout/check.log \
	  || { grep '^magic drc' build/layout/check.log; cat build/layout/drc.txt; exit 1; }
	@echo "magic drc: 0 errors"
	sed -e 's/^threads(.*)/threads(1)/' \
	  $(KLAYOUT_DRC) > build/layout/sky130A.lydrc
	klayout -b -r build/layout/sky130A.lydrc -rd input=$(CURDIR)/build/layout/shaper.gds \
	  -rd report=$(CURDIR)/build/layout/klayout_drc.xml > build/layout/klayout.log 2>&1
	@count=$$(grep -c '<item>' build/layout/klayout_drc.xml) || true; \
	  test -s build/layout/klayout_drc.xml || { echo "klayout drc: no report"; exit 1; }; \
	  echo "klayout drc: $$count errors"; test "$$count" = 0
	awk '!(/^X/ && $$2 == $$3 && $$3 == $$4 && $$4 == $$5)' build/layout/shaper.spice \
	  > build/layout/shaper_lvs.spice
	netgen -batch lvs "build/layout/shaper_lvs.spice shaper_flat" \
	  "build/lvs/shaper.spice shaper" $(NETGEN_SETUP) build/layout/lvs.out \
	  > build/layout/netgen.log 2>&1
	@grep -q 'Circuits match uniquely' build/layout/lvs.out \
	  && ! grep -q 'property errors' build/layout/lvs.out \
	  || { grep -A12 'Netlists do not match\|property errors' build/layout/lvs.out; exit 1; }
	@echo "netgen lvs: circuits match uniquely"
	@grep -c '^C' build/layout/shaper_c.spice | sed 's/^/extraction: capacitors /'

# Probe copy of the shaper for the loops bench: the schematic with its
# loop probes and the wiring capacitance of the drawn shaper.
probe: build/spice/shaper.spice gds
	signoff extract signoff/channel.toml shaper
	tclsh scripts/probe_copy.tcl build/spice/shaper.spice build/extracted/shaper.spice \
	  build/spice/shaper_probe.spice
	sed -e 's/^\(xsh .*\)shaper$$/\1shaper_probe/' -e 's/^\.subckt frontend /.subckt frontend_probe /' \
	  -e 's/^\.ends frontend$$/.ends frontend_probe/' spice/frontend.spice > build/spice/frontend_probe.spice
	@grep -q 'shaper_probe$$' build/spice/frontend_probe.spice \
	  || { echo "probe: no shaper instance in spice/frontend.spice"; exit 1; }

#-----------------------------------------------------------------------
# Simulation at one corner
#-----------------------------------------------------------------------
sim: build
	tclsh scripts/sim.tcl benches/channel.sp $(CORNER) $(TEMP) $(VDD)

noise: build
	tclsh scripts/sim.tcl benches/noise.sp $(CORNER) $(TEMP) $(VDD)

#-----------------------------------------------------------------------
# Channel model
#-----------------------------------------------------------------------
# The model bench at the sign-off corner of that process and temperature
# side, at TEMP and, when given, VDD. It prints both gains and every
# fitted parameter, and leaves the parameters in build/model.
MODEL_CORNER := $(if $(filter tt,$(CORNER)),tt,$(CORNER)_$(if $(filter -%,$(TEMP)),cold,hot))
MODEL_AT     := --at temp=$(TEMP) $(if $(filter command line,$(origin VDD)),--at vdd=$(VDD))

model: build gds
	@rm -rf build/model/run && mkdir -p build/model
	MODEL_PARAMS=$(CURDIR)/build/model/$(CORNER)_$(TEMP).params \
	  signoff sim signoff/channel.toml model --corner $(MODEL_CORNER) $(MODEL_AT) \
	  --out build/model/run
	@cat build/model/run/spec/model/*/command.log
	@echo "model: parameters in build/model/$(CORNER)_$(TEMP).params"

# The committed typical set, for the logic bench and make rate
model-typical: build gds
	$(MAKE) model CORNER=tt TEMP=27
	{ echo "# typical.params  channel model parameters at tt, 1.80 V, 27 C"; \
	  echo "# Generated by make model-typical from the model bench; do not edit."; \
	  cat build/model/tt_27.params; } > model/typical.params

# Time slew and hit efficiency on the model fitted at tt, outside CI
rate:
	$(MAKE) model CORNER=tt TEMP=27
	tclsh scripts/rate.tcl build/model/tt_27.params build/rate doc

#-----------------------------------------------------------------------
# OpenROAD flow of the control logic
#-----------------------------------------------------------------------
# The stock flow in build/flow on FLOW_CORES cores, with the figures
# that the flow bench reads from its reports.
FLOW_CORES ?= 2

flow:
	@start=$$(date +%s); \
	NUM_CORES=$(FLOW_CORES) tclsh benches/flow.tcl; status=$$?; \
	echo "make flow: $$(( $$(date +%s) - start )) s"; \
	exit $$status

#-----------------------------------------------------------------------
# Tests and sign-off
#-----------------------------------------------------------------------
test: build unit signoff

unit: ctrl-test loop-test writer-test measure-test probe-test model-test logic-test \
      command-test plots-test

ctrl-test: build/ctrl/ctrl_synth.v
	iverilog -g2012 -o build/ctrl/ctrl_tb.vvp tb/ctrl_tb.sv rtl/ctrl.sv
	vvp -n build/ctrl/ctrl_tb.vvp
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 -o build/ctrl/ctrl_tb_gate.vvp \
	  tb/ctrl_tb.sv build/ctrl/ctrl_synth.v $(CELL_MODELS)
	vvp -n build/ctrl/ctrl_tb_gate.vvp

loop-test:
	tclsh tests/loops/run.tcl

probe-test:
	tclsh tests/probe/run.tcl

model-test:
	tclsh tests/model/run.tcl

logic-test:
	tclsh tests/logic/run.tcl

writer-test:
	tclsh tests/spice_writer/run.tcl

measure-test: build probe
	tclsh tests/measure/run.tcl

command-test: build/ctrl/ctrl_synth.v
	tclsh tests/flow/run.tcl
	tclsh tests/reset/run.tcl

plots-test:
	tclsh tests/plots/run.tcl

signoff: build layout probe
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

#-----------------------------------------------------------------------
# Crossing sweep, outside CI
#-----------------------------------------------------------------------
# Each corner runs at its own supply and temperature, which --at pins
# against the rows that sweep the supply and temperature ends.
SWEEP         := corners/sweep.toml
SWEEP_BENCHES := pulse noise slew balance overload loops startup psrr train powerup
SWEEP_JOBS    ?= 2

corners: build layout probe
	rm -rf build/corners
	mkdir -p build/corners
	@start=$$(date +%s); \
	tclsh scripts/corners.tcl list $(SWEEP) | xargs -P $(SWEEP_JOBS) -L 1 sh -c \
	  'signoff sim $(SWEEP) $(SWEEP_BENCHES) -j 1 --corner $$0 --at vdd=$$1 \
	     --at temp=$$2 --out build/corners/$$0 > build/corners/$$0.log 2>&1; \
	   echo "$$0: signoff sim exit $$?"'; \
	echo $$(( $$(date +%s) - start )) > build/corners/wall_s
	tclsh scripts/corners.tcl $(SWEEP) build/corners doc/corners.rst

#-----------------------------------------------------------------------
# Datasheet curves, outside CI
#-----------------------------------------------------------------------
PLOTS         := doc/plots/plots.toml
PLOT_CORNERS  := tt,ss_cold,ss_hot,ff_cold,ff_hot
PLOT_CHARGES  := 1,2,5,10,20,30,40,50,60,70,80,90,100,110,120,150,200,300,400
PLOT_NAMES    := shaper_pulse charge_gain enc hysteresis trim psrr baseline

# signoff sim exits 1 both when a row of the included limits misses (the
# ENC at the hot corners) and when a run fails, so only a higher status
# stops here. scripts/plots.tcl then stops on any run whose log holds an
# error or lacks a figure.
plots: build gds
	rm -rf build/plots
	mkdir -p build/plots
	@start=$$(date +%s); \
	run() { log=build/plots/$$1.log; shift; \
	  signoff sim $(PLOTS) "$$@" -j 3 > $$log 2>&1; status=$$?; \
	  echo "$$log: signoff sim exit $$status"; test $$status -le 1; }; \
	run corners wave noise psrr blocks --corner $(PLOT_CORNERS) --out build/plots/corners && \
	run charge wave --corner tt --at charge_fc=$(PLOT_CHARGES) --out build/plots/charge && \
	run hysteresis codes --corner tt --at hyst=$$(seq -s, 0 15) --out build/plots/hysteresis && \
	run trim codes --corner tt --at trim=$$(seq -s, 0 31) --out build/plots/trim && \
	run baseline baseline --corner tt --out build/plots/baseline && \
	echo $$(( $$(date +%s) - start )) > build/plots/wall_s
	tclsh scripts/plots.tcl build/plots $(PLOT_CORNERS)
	for name in $(PLOT_NAMES); do gnuplot doc/plots/$$name.gp || exit 1; done
	@echo "simulation wall time: $$(cat build/plots/wall_s) s"

clean:
	rm -rf build
