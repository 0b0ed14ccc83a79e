SHELL := /bin/bash
ENV := source ./env.sh &&
LEAVES := khasm_bias khasm_ota khasm_pass khasm_range khasm_vcref khasm_rarray khasm_taps khasm_dac khasm_buf
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))
DRAWN := khasm_ota khasm_pass khasm_rarray khasm_range
LAYOUTS := $(foreach cell,$(DRAWN),build/layout/$(cell)/$(cell).gds)
CONFIG ?= signoff/khasm.toml
BENCH ?= function
CORNER ?= tt
FLOW_RESULTS := build/flow/results/sky130hd/khasm_trim/base
FLOW_SOURCES := rtl/khasm_trim.sv flow/config.mk flow/khasm_trim.sdc flow/post_cts.tcl flow/run.sh
KIT_CELLS := $$KIT/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all netlist layout sim test signoff crossings plots datasheet layout_plot clean logic flow gates gates_sim model_records trim_yield linearity

all: netlist layout gates

netlist: $(NETLISTS)

build/xschem/%.spice: schematic/%.sch xschemrc env.sh
	@mkdir -p build/xschem $(HOME)/.xschem
	$(ENV) xschem -n -s -q -x --rcfile xschemrc \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

layout: $(LAYOUTS)

# magic writes its generated device cells beside the layout, so every cell
# is drawn afresh in a folder of its own
.SECONDEXPANSION:
build/layout/%.gds: layout/$$(notdir $$*).tcl layout/common.tcl env.sh
	@rm -rf build/layout/$(notdir $*); mkdir -p build/layout/$(notdir $*)
	$(ENV) cd build/layout/$(notdir $*) && magic -dnull -noconsole -rcfile $$KIT_MAGICRC \
	    ../../../layout/$(notdir $*).tcl </dev/null >magic.log 2>&1
	@test -s $@ || { echo "magic wrote no layout for $(notdir $*), see build/layout/$(notdir $*)/magic.log" >&2; exit 1; }

# trim register: rtl benches, the stock flow and its gate netlist in spice
logic:
	@rm -rf build/logic_bench; mkdir -p build/logic_bench
	$(ENV) SIGNOFF_DIR=build/logic_bench $$PYTHON -m khasm.logic_bench

flow: $(FLOW_RESULTS)/6_final.odb
	$(ENV) $$PYTHON -m khasm.flow_bench --work build/flow --reuse

$(FLOW_RESULTS)/6_final.odb: $(FLOW_SOURCES) env.sh
	@rm -rf build/flow
	$(ENV) flow/run.sh build/flow

gates: build/logic/khasm_trim.spice

build/logic/khasm_trim.spice: $(FLOW_RESULTS)/6_final.odb flow/write_gates.tcl flow/gates.ys flow/khasm_trim_gates.v khasm/gates.py
	@rm -rf build/logic; mkdir -p build/logic
	$(ENV) RESULTS=$(FLOW_RESULTS) GATES=build/logic/khasm_trim_pg.v \
	    openroad -no_init -exit flow/write_gates.tcl >build/logic/write_gates.log 2>&1
	$(ENV) $$PYTHON -m khasm.gates stubs $(KIT_CELLS) build/logic/cells.v
	$(ENV) yosys -q -l build/logic/yosys.log -s flow/gates.ys
	$(ENV) $$PYTHON -m khasm.gates check $(KIT_CELLS) $@ --verilog build/logic/khasm_trim_pg.v || { rm -f $@; exit 1; }

# outside ci: reset, a write to each pair, RANGE toggled and write enable low on the gates at typical, about a minute
gates_sim: build/logic/khasm_trim.spice tb/khasm_trim_gates.sp
	@printf 'set ngbehavior=hsa\nset num_threads=1\n' >build/logic/.spiceinit
	$(ENV) cd build/logic && ngspice -b ../../tb/khasm_trim_gates.sp >gates_sim.log 2>&1
	@grep '^[a-z_]* = ' build/logic/gates_sim.log
	@grep -q '^failures = 0$$' build/logic/gates_sim.log

sim: netlist gates
	$(ENV) signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: netlist
	$(ENV) $$PYTHON -m pytest -q tests

signoff: netlist layout gates
	$(ENV) for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; done

plots:
	$(ENV) $$PYTHON scripts/plots.py

# the datasheet's electrical table and the README's, from the last sign-off run
datasheet:
	$(ENV) $$PYTHON -m khasm.datasheet build/signoff/khasm/spec/values.csv doc/electrical.rst README.md

clean:
	rm -rf build

# outside CI: each block's shortest bench at the crossings, results committed
crossings: netlist
	$(ENV) $$PYTHON scripts/crossings.py

# needs the klayout module, which $PYTHON_EXE has
layout_plot: layout
	$(ENV) $$PYTHON_EXE scripts/layout_plot.py

# outside CI: the model bench's blocks at each corner and 30 mismatch samples at tt,
# written to records/model/ and committed
model_records: netlist layout
	$(ENV) $$PYTHON scripts/model_records.py

# outside CI, on the committed records: 10,000 model samples a corner, and the full transfer
trim_yield:
	$(ENV) $$PYTHON scripts/trim_yield.py

linearity:
	$(ENV) $$PYTHON scripts/linearity.py
