CELLS := int1 g2 g2bias int2 comparator phasegen
CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
XIN ?= 0
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

NETLISTS := $(CELLS:%=build/schematic/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist sim review-r1 test clean FORCE
.PRECIOUS: build/bench/%/$(CORNER)/run.sp

all: netlist

netlist: $(NETLISTS)

build/schematic/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $*.spice $<
	@grep -q '^\.ends' $@ || { echo "netlist of $* is incomplete"; rm -f $@; exit 1; }

# BLOCK BENCHES (one corner, one run folder)
build/bench/%/$(CORNER)/run.sp: benches/%.sp $(patsubst xschem/%.sch,build/schematic/%.spice,$(wildcard xschem/*.sch)) FORCE
	@mkdir -p $(@D)
	$(PYTHON) -m penny_gauge.deck $< --corner $(CORNER) $(BENCH_ARGS) $(patsubst xschem/%.sch,--netlist build/schematic/%.spice,$(wildcard xschem/*.sch)) -o $@

bench-%: build/bench/%/$(CORNER)/run.sp
	cd $(<D) && { ngspice -b run.sp > run.log 2>&1; tail -n 30 run.log; }

# WHOLE MODULATOR AT ONE CORNER
SIM_DIR := build/sim/$(CORNER)_$(VDD)V_$(TEMP)C_x$(XIN)

sim: $(NETLISTS)
	@mkdir -p $(SIM_DIR)
	$(PYTHON) -m penny_gauge.deck benches/modulator.sp --corner $(CORNER) --vdd $(VDD) --temp $(TEMP) \
		--param xin=$(XIN) $(NETLISTS:%=--netlist %) -o $(SIM_DIR)/run.sp
	cd $(SIM_DIR) && ngspice -b run.sp > run.log 2>&1 || { tail -n 20 run.log; exit 1; }
	@grep -h -E '^(power_uw|Error)' $(SIM_DIR)/run.log
	$(PYTHON) -m penny_gauge.measure density $(SIM_DIR)/bitstream.txt --clocks 256
	@echo "bitstream: $(SIM_DIR)/bitstream.txt"

# DESIGN REVIEW R1: SAME DENSITY FROM A CLK-HIGH AND A CLK-LOW START AT SS
R1_RUNS := $(foreach level,0 1,build/review/r1/clk_high_$(level))

review-r1: $(NETLISTS)
	@for run in $(R1_RUNS); do \
		$(PYTHON) -m penny_gauge.deck benches/modulator.sp --corner ss --param xin=0 \
			--param clk_high=$${run##*_} $(NETLISTS:%=--netlist %) -o $$run/run.sp || exit 1; \
		(cd $$run && ngspice -b run.sp > run.log 2>&1) & \
	done; wait
	@for run in $(R1_RUNS); do echo "$$run"; $(PYTHON) -m penny_gauge.measure density $$run/bitstream.txt --clocks 256 || exit 1; done

# TESTS AND SIGN-OFF
test: $(NETLISTS)
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build

FORCE:
