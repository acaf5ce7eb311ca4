# ----------------------------------------------------------------------------
# Makefile - netlists, simulation and checks of limen
# ----------------------------------------------------------------------------
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
CELLS_V  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: all netlists logic schematics sim test check clean

all: netlists logic

netlists: $(NETLISTS)

logic: build/logic/disc_ctrl.vvp

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    --rcfile $(XSCHEMRC) -o build/xschem $<
	@test -s $@

# Icarus prints 'sorry' for the kit models' ifnone paths and simulates them correctly
build/logic/disc_ctrl.vvp: rtl/disc_ctrl.sv
	@mkdir -p build/logic
	iverilog -g2012 -s disc_ctrl -o $@ $< $(CELLS_V)/sg13g2_stdcell.v $(CELLS_V)/sg13g2_udp.v 2>&1 \
	    | { grep -v 'sorry: ifnone' || true; }
	@test -s $@

# generated leaves, written to build/ so that signoff compares them with xschem/
schematics:
	@mkdir -p build/schematics
	python3 tools/servo_ota_sch.py build/schematics/servo_ota.sch
	python3 tools/thr_sch.py build/schematics

sim: netlists logic
	signoff sim signoff/limen.toml channel --corner tt --samples 0

test:
	python3 -m pytest -q tests

check: netlists logic schematics test
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
