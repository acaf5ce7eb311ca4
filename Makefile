# ----------------------------------------------------------------------------
# Makefile - netlists, simulation and checks of limen
# ----------------------------------------------------------------------------
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
CELLS_V  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN    := preamp thr_stage

.PHONY: all netlists logic layout sim flow model-plots test check crossings spread clean

all: netlists logic layout

netlists: $(NETLISTS)

logic: build/logic/disc_ctrl.vvp

layout: $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    --rcfile $(XSCHEMRC) -o build/xschem $<
	@test -s $@

# Magic leaves EXTBlock and the rhigh implant out of its GDS, finish_gds adds them
build/layout/%.gds: layout/%.tcl layout/finish_gds.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $<
	python3 layout/finish_gds.py $@
	@test -s $@

# Icarus prints 'sorry' for the kit models' ifnone paths and simulates them correctly
build/logic/disc_ctrl.vvp: rtl/disc_ctrl.sv
	@mkdir -p build/logic
	iverilog -g2012 -s disc_ctrl -o $@ $< $(CELLS_V)/sg13g2_stdcell.v $(CELLS_V)/sg13g2_udp.v 2>&1 \
	    | { grep -v 'sorry: ifnone' || true; }
	@test -s $@

sim: netlists logic
	signoff sim signoff/limen.toml channel --corner tt --samples 0

# disc_ctrl through the stock OpenROAD flow alone, outside signoff
flow:
	bash flow/run.sh build/flow

# model plots from the typical corner, outside CI
model-plots: netlists logic layout
	signoff sim signoff/limen.toml model --corner tt --samples 0 --out build/model_plots
	python3 tools/plot_model.py build/model_plots/spec/model/tt doc

# range crossings, outside CI: ss hot, ff at 1.08 V, passives at the opposite corner
CROSS_BENCHES := preamp servo_loop threshold delay hysteresis pulse_window
crossings: netlists logic layout
	@mkdir -p build/crossings
	@for bench in $(CROSS_BENCHES); do \
	    signoff sim signoff/limen.toml $$bench --corner ss_cold --at temp=85 --samples 0 \
	        --out build/crossings/$$bench-ss_hot | tee build/crossings/$$bench-ss_hot.txt; \
	    signoff sim signoff/limen.toml $$bench --corner ff_hot --at vdd=1.08 --samples 0 \
	        --out build/crossings/$$bench-ff_low | tee build/crossings/$$bench-ff_low.txt; \
	    signoff sim studies/crossings.toml $$bench --corner ss_bcs,ff_wcs --samples 0 \
	        --out build/crossings/$$bench-passives | tee build/crossings/$$bench-passives.txt; \
	done

# threshold spread with one block's mismatch, outside CI: make spread GROUP=servo_ota
GROUP   ?= servo_ota
PATTERN ?=
CORNER  ?= ss_cold
JOBS    ?= 4
SOURCE  ?= build/xschem
spread: netlists
	python3 tools/mismatch_only.py build/spread/$(GROUP) $(GROUP)$(if $(PATTERN),:$(PATTERN)) $(SOURCE)
	signoff sim studies/spread.toml threshold --corner $(CORNER) -D group=$(GROUP) -j $(JOBS) \
	    --out build/spread/run_$(GROUP)_$(CORNER) > build/spread/$(GROUP)_$(CORNER).txt
	python3 -m measure.spread build/spread/run_$(GROUP)_$(CORNER)

test:
	python3 -m pytest -q tests

check: netlists logic layout test
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
