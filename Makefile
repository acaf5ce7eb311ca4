# ----------------------------------------------------------------------------
# Makefile - netlists, simulation and checks of limen
# ----------------------------------------------------------------------------
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
CELLS_V  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: all netlists logic sim check clean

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

sim: netlists logic
	signoff sim signoff/limen.toml preamp --corner tt

check: netlists logic
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
