PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
HD_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

SCHEMATICS := $(wildcard xschem/*.sch)
CELL_NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
ROUTED_NETLIST := build/ctrl/eupcram_ctrl_routed.spice
CTRL_FLOW := build/ctrl/flow
CTRL_RESULTS := $(CTRL_FLOW)/results/sky130hd/eupcram_ctrl/base
FLOW_SOURCES := rtl/eupcram_ctrl.sv flow/run_flow.sh flow/config.mk flow/constraint.sdc $(wildcard flow/*.tcl)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_LEAVES := precharge colmux senseamp writedriver pump bitcell colprecharge wldriver
LAYOUT_TOPS := bitslice column

.PHONY: all setup cells routed layout stimulus metered test demo signoff sequencer crossings mismatch datasheet-sweep datasheet clean

all: cells routed layout

cells: $(CELL_NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(dir $@)) $<
	@test -s $@

routed: $(ROUTED_NETLIST)

# the routed sequencer with its wire capacitance, which the sign-off benches simulate
$(ROUTED_NETLIST): $(FLOW_SOURCES) flow/routed_netlist.py
	flow/run_flow.sh $(CTRL_FLOW)
	$(PYTHON) flow/routed_netlist.py $(CTRL_RESULTS)/6_final.cdl $(CTRL_RESULTS)/6_final.spef $(HD_SPICE) $@

layout: build/layout/column.mag

# the leaves share the generated device cells, so they are drawn in turn
build/layout/column.mag: layout/common.tcl $(LAYOUT_LEAVES:%=layout/%.tcl) $(LAYOUT_TOPS:%=layout/%.tcl)
	@mkdir -p build/layout
	@for cell in $(LAYOUT_LEAVES) $(LAYOUT_TOPS); do \
		echo "magic layout/$$cell.tcl"; \
		$(MAGIC) layout/$$cell.tcl > build/layout/$$cell.log 2>&1 \
			|| { grep "^$$cell:" build/layout/$$cell.log >&2; exit 1; }; \
	done
	@grep -h "^\(bitcell\|bitslice\|column\|wldriver\|colprecharge\):" $(patsubst %,build/layout/%.log,bitcell colprecharge wldriver $(LAYOUT_TOPS))

setup:
	bash tools/setup.sh

stimulus:
	$(PYTHON) benches/post/schedule.py benches/stimulus

# the current bench's harness, every block of the macro on meters of its own
metered:
	$(PYTHON) benches/post/metering.py benches/harness_metered.inc

test: setup all
	$(PYTHON) -m pytest -q tests

# pattern in both modes and the charge ratio, typical corner
demo: setup all
	signoff sim signoff/eupcram.toml pattern_fast --corner tt
	signoff sim signoff/eupcram.toml pattern_recycle --corner tt
	signoff sim signoff/eupcram.toml charge --corner tt

signoff: setup all
	signoff run signoff/eupcram.toml

# sequencer bench and reset test of the model in Icarus
sequencer:
	$(PYTHON) benches/post/sequencer.py build/sequencer

# Each bench's crossing runs go to a folder of their own, so one block can be run
# again (make crossings BENCHES="pump_levels sense") without losing the others.
CROSSING_CORNERS ?= ss_hot,ff_hot_low,ff_cold,tt_rc_high,tt_rc_low
BENCHES ?= snm write_trip pump_levels sense pump_idle ctrl_smoke pattern_fast
JOBS ?= 3

crossings: setup all
	@mkdir -p build/crossings
	@status=0; for bench in $(BENCHES); do \
	    echo "signoff sim -j $(JOBS) crossings/crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0"; \
	    signoff sim -j $(JOBS) crossings/crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 \
	        --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 || status=1; \
	    cat build/crossings/$$bench.log; \
	done; exit $$status

# 30 fixed-seed samples of the write trip at ss and of the pump levels at tt
mismatch: setup all
	@mkdir -p build/mismatch
	signoff sim -j $(JOBS) signoff/eupcram.toml write_trip --corner ss --samples 30 --out build/mismatch/write_trip
	signoff sim -j $(JOBS) signoff/eupcram.toml pump_levels --corner tt --samples 30 --out build/mismatch/pump_levels
	$(PYTHON) tools/sample_stats.py build/mismatch/write_trip/spec/write_trip ss trip_mv:low
	$(PYTHON) tools/sample_stats.py build/mismatch/pump_levels/spec/pump_levels tt share_6:high return_6:low

# Read access at ss over the supply and temperature range, for the datasheet.
datasheet-sweep: setup all
	signoff sim -j $(JOBS) signoff/eupcram.toml read --corner ss --at vdd=1.62,1.8,1.98 --at temp=-40,25,125 \
	    --out build/datasheet/read_sweep

# The datasheet plots, from a whole signoff run of signoff/eupcram.toml and the sweep above.
DATASHEET_RUN ?= build/signoff/eupcram

datasheet: setup cells layout
	$(PYTHON) tools/plot_datasheet.py $(DATASHEET_RUN) build/datasheet/read_sweep

clean:
	rm -rf build spec
