PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
HD_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

SCHEMATICS := $(wildcard xschem/*.sch)
CELL_NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CTRL_NETLIST := build/ctrl/eupcram_ctrl.spice
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_LEAVES := precharge colmux senseamp writedriver pump

.PHONY: all setup cells ctrl layout stimulus test demo signoff clean

all: cells ctrl layout

cells: $(CELL_NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(dir $@)) $<
	@test -s $@

ctrl: $(CTRL_NETLIST)

$(CTRL_NETLIST): rtl/eupcram_ctrl.sv synth/synth.tcl synth/spice_netlist.py
	@mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -c synth/synth.tcl
	$(PYTHON) synth/spice_netlist.py build/ctrl/eupcram_ctrl.v $(HD_SPICE) $@

layout: build/layout/bitslice.mag

# the leaves share the generated device cells, so they are drawn in turn
build/layout/bitslice.mag: layout/bitslice.tcl layout/common.tcl $(LAYOUT_LEAVES:%=layout/%.tcl)
	@mkdir -p build/layout
	@for cell in $(LAYOUT_LEAVES) bitslice; do \
		echo "magic layout/$$cell.tcl"; \
		$(MAGIC) layout/$$cell.tcl > build/layout/$$cell.log 2>&1 \
			|| { grep "^$$cell:" build/layout/$$cell.log >&2; exit 1; }; \
	done
	@grep "^bitslice:" build/layout/bitslice.log

setup:
	bash tools/setup.sh

stimulus:
	$(PYTHON) benches/post/schedule.py benches/stimulus

test: setup all
	$(PYTHON) -m pytest -q tests

# pattern in both modes and the charge ratio, typical corner
demo: setup all
	signoff sim signoff/eupcram.toml pattern_fast --corner tt
	signoff sim signoff/eupcram.toml pattern_recycle --corner tt
	signoff sim signoff/eupcram.toml charge --corner tt

signoff: setup all
	signoff run signoff/eupcram.toml

clean:
	rm -rf build spec
