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

.PHONY: all rtl sim tank test plots core core-gds selftest pnr range-sweep clean

all: rtl

# ---------------------------------------------------------------- logic
rtl: build/rtl/haudo_ctrl.vvp

build/rtl/haudo_ctrl.vvp: rtl/haudo_ctrl.sv bench/haudo_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# ---------------------------------------------------------------- simulation
# whole macro, tx bench, one point
sim: rtl core-gds
	signoff sim $(SIGNOFF_CONFIG) tx --corner $(signoff_corner) \
	  --at temp=$(TEMP) --at vpa=$(VPA) --samples 0

# loop gain of the tank at the extreme codes, one corner
tank: core-gds
	signoff sim $(SIGNOFF_CONFIG) tank --corner $(signoff_corner)

# ---------------------------------------------------------------- tests
test: rtl core-gds
	tclsh tests/run.tcl

# ---------------------------------------------------------------- drawn core
# Magic exits 0 even when the script stops, so the GDS is removed first and
# must be there afterwards.
core-gds:
	rm -f build/core/haudo_core.gds
	magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/haudo_core.tcl </dev/null
	test -s build/core/haudo_core.gds

core: core-gds
	signoff run signoff/haudo_core.toml --only drc,lvs,pex

# ---------------------------------------------------------------- not built yet
selftest pnr range-sweep:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build

# ---------------------------------------------------------------- datasheet plots
plots: rtl
	tclsh doc/plots/make_plots.tcl
