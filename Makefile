# ============================================================================
# Makefile  HAUDO build, simulation and tests
# ============================================================================

CORNER ?= tt
TEMP   ?= 27
VPA    ?= 0.7
SIGNOFF_CONFIG := signoff/haudo.toml
export TMPDIR ?= /tmp

corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
signoff_corner = $(or $(corner_$(CORNER)),$(error CORNER must be tt, ss or ff))

.PHONY: all rtl sim tank test plots core core-gds fine-gds bias-gds selftest pnr range-sweep clean

all: rtl

# ---------------------------------------------------------------- logic
rtl: build/rtl/haudo_ctrl.vvp

build/rtl/haudo_ctrl.vvp: rtl/haudo_ctrl.sv bench/haudo_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# ---------------------------------------------------------------- simulation
# whole macro, tx bench, one point
sim: rtl core-gds fine-gds bias-gds
	signoff sim $(SIGNOFF_CONFIG) tx --corner $(signoff_corner) \
	  --at temp=$(TEMP) --at vpa=$(VPA) --samples 0

# loop gain of the tank at the extreme codes, one corner
tank: core-gds fine-gds bias-gds
	signoff sim $(SIGNOFF_CONFIG) tank --corner $(signoff_corner)

# ---------------------------------------------------------------- tests
test: rtl core-gds fine-gds bias-gds pnr
	tclsh tests/run.tcl

# ---------------------------------------------------------------- drawn core
# Magic exits 0 even when the script stops, so the GDS is removed first and
# must be there afterwards.
# The same step extracts the core flat and merges its parallel fingers
# into the netlist that every sign-off simulation of the core reads.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

core-gds:
	rm -f build/core/haudo_core.gds build/core/haudo_core_flat.spice \
	  build/core/haudo_core_merged.spice
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/haudo_core.tcl </dev/null
	test -s build/core/haudo_core.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/haudo_core_extract.tcl \
	  </dev/null >build/core/extract.log 2>&1
	test -s build/core/haudo_core_flat.spice || { tail -20 build/core/extract.log >&2; exit 1; }
	tclsh layout/merge_fingers.tcl build/core/haudo_core_flat.spice \
	  spice/haudo_core.spice haudo_core build/core/haudo_core_merged.spice

core: core-gds
	signoff run signoff/haudo_core.toml --only drc,lvs,pex

# ---------------------------------------------------------------- drawn bias
# The same steps for the gate bias. The merge names each merged device
# after its schematic device where exactly one matches, so that benches
# probe the replica as xbias.xmrep.
bias-gds:
	rm -f build/bias/haudo_bias.gds build/bias/haudo_bias_flat.spice \
	  build/bias/haudo_bias_merged.spice
	mkdir -p build/bias
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/haudo_bias.tcl \
	  </dev/null >build/bias/draw.log 2>&1
	test -s build/bias/haudo_bias.gds || { tail -20 build/bias/draw.log >&2; exit 1; }
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/haudo_bias_extract.tcl \
	  </dev/null >build/bias/extract.log 2>&1
	test -s build/bias/haudo_bias_flat.spice || { tail -20 build/bias/extract.log >&2; exit 1; }
	tclsh layout/merge_fingers.tcl build/bias/haudo_bias_flat.spice \
	  spice/haudo_bias.spice haudo_bias build/bias/haudo_bias_merged.spice

# ---------------------------------------------------------------- drawn fine bank
# Drawn, checked for a GDS as the core is, then extracted flat with its
# plate resistor segments merged into sections for the macro's benches.
fine-gds:
	rm -f build/fine/haudo_fine_bank.gds build/fine/haudo_fine_bank_flat.spice \
	  build/fine/haudo_fine_bank_merged.spice
	mkdir -p build/fine
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/haudo_fine_bank.tcl \
	  </dev/null >build/fine/draw.log 2>&1
	test -s build/fine/haudo_fine_bank.gds || { tail -20 build/fine/draw.log >&2; exit 1; }
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/haudo_fine_bank_extract.tcl \
	  </dev/null >build/fine/extract.log 2>&1
	test -s build/fine/haudo_fine_bank_flat.spice || { tail -20 build/fine/extract.log >&2; exit 1; }
	tclsh layout/merge_series.tcl build/fine/haudo_fine_bank_flat.spice \
	  spice/haudo_fine_bank.spice haudo_fine_bank build/fine/haudo_fine_bank_merged.spice

# ---------------------------------------------------------------- production test
selftest: rtl pnr
	signoff sim $(SIGNOFF_CONFIG) selftest --corner tt

# ---------------------------------------------------------------- logic flow
# The stock flow runs afresh whenever its inputs change, with every result
# under build/pnr/orfs, then the routed netlist is copied out and written
# as SPICE of the kit's cells.
FLOW_HOME  ?= /opt/orfs/flow
PNR_WORK   := $(CURDIR)/build/pnr/orfs
PNR_RESULT := $(PNR_WORK)/results/sky130hd/haudo_ctrl/base
PNR_REPORT := $(PNR_WORK)/reports/sky130hd/haudo_ctrl/base
PNR_LOG    := $(PNR_WORK)/logs/sky130hd/haudo_ctrl/base
PNR_INPUTS := rtl/haudo_ctrl.sv flow/config.mk flow/haudo_ctrl.sdc \
              flow/post_cts.tcl flow/final.tcl

pnr: build/pnr/haudo_ctrl_final.v build/pnr/haudo_ctrl.spice

build/pnr/haudo_ctrl_final.v: $(PNR_INPUTS)
	rm -rf $(PNR_WORK) $@ build/pnr/haudo_ctrl_* build/pnr/haudo_ctrl.spice
	mkdir -p $(PNR_WORK)
	TERM=$${TERM:-xterm} TMPDIR=/tmp /usr/bin/time -f "wall_seconds %e cpu_seconds %U %S" \
	  -o build/pnr/flow_time.txt \
	  $(MAKE) -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
	  DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(PNR_WORK) NUM_CORES=2 finish \
	  > build/pnr/flow.log 2>&1 || { tail -30 build/pnr/flow.log >&2; exit 1; }
	cp $(PNR_REPORT)/haudo_ctrl_slack.rpt build/pnr/haudo_ctrl_slack.rpt
	cp $(PNR_LOG)/5_2_route.json build/pnr/haudo_ctrl_route.json
	cp $(PNR_RESULT)/6_final_power.v build/pnr/haudo_ctrl_final_power.v
	cp $(PNR_RESULT)/6_final.v $@

build/pnr/haudo_ctrl.spice: build/pnr/haudo_ctrl_final.v flow/spice_netlist.tcl
	HAUDO_NETLIST=build/pnr/haudo_ctrl_final_power.v HAUDO_SPICE=$@.part \
	  yosys -q -c flow/spice_netlist.tcl
	mv $@.part $@

# ---------------------------------------------------------------- every code
# The model bench at tt, ss_cold and ff_hot, the model at every code and a
# subset of codes on transistors at tt, RANGE_JOBS transient runs at once
RANGE_JOBS ?= 8

range-sweep: rtl core-gds fine-gds bias-gds
	tclsh bench/range_sweep.tcl -j $(RANGE_JOBS)

clean:
	rm -rf build

# ---------------------------------------------------------------- datasheet plots
# make_plots.tcl runs the schematic at tt, vpa_sweep.tcl the tx bench at
# three corners and three VPA values (about 90 CPU minutes), range_plot.tcl
# reads doc/range_sweep.csv (make range-sweep)
plots: rtl core-gds fine-gds bias-gds
	tclsh doc/plots/make_plots.tcl
	tclsh doc/plots/vpa_sweep.tcl
	tclsh doc/plots/range_plot.tcl
