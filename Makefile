PYTHON ?= python3
export TMPDIR ?= /tmp

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SEQ_NETLIST := build/cmult_seq.spice

.PHONY: all seq gmid plots gmin unit signoff test clean

all: test

# SEQUENCER TO KIT CELLS
seq: $(SEQ_NETLIST)

$(SEQ_NETLIST): rtl/cmult_seq.sv rtl/cmult_seq.tcl tools/seq_netlist.py
	mkdir -p build
	yosys -q -l build/cmult_seq.yosys.log -c rtl/cmult_seq.tcl
	$(PYTHON) tools/seq_netlist.py build/cmult_seq.v $@

# GM/ID TABLES
gmid: build/gmid/tt.csv

build/gmid/tt.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/gmid

# LAYOUT
# The drawn core, which signoff/core.toml judges, and its picture for the README.
.PHONY: layout

layout: build/layout/cmult_core.gds

build/layout/cmult_core.gds: layout/core.py
	mkdir -p build/layout
	$(PYTHON) layout/core.py $@

signoff: layout

plots: doc/plots/core_layout.png

doc/plots/core_layout.png: build/layout/cmult_core.gds tools/plot_layout.py
	$(PYTHON) tools/plot_layout.py $< $@

# PLOTS AND RECORDED RUNS
# plots reads the bench runs of the last sign-off run.
plots:
	$(PYTHON) tools/gmid.py --out build/gmid --plot doc/plots/gmid.png
	$(PYTHON) tools/plot_zs.py build/signoff/cmult/spec/zs doc/plots/zs.png
	$(PYTHON) tools/plot_model.py build/signoff/cmult/spec/model doc/plots/zs_model.png
	$(PYTHON) tools/plot_datasheet.py build/signoff/cmult/spec doc/plots

gmin:
	$(PYTHON) tools/zs_gmin.py --corner tt --corner ss_cold --gmin 1e-15 --gmin 1e-16

# TESTS AND SIGN-OFF
unit:
	$(PYTHON) -m pytest -q tests

signoff: seq gmid
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: unit signoff

# LONG RUNS
# Outside CI. Each target writes its record under runs/, failures too, and runs at most two
# simulations at a time, on the extracted core that the layout target draws.
.PHONY: drift crossings mc compliance

drift crossings mc compliance: seq layout
	$(PYTHON) tools/long_runs.py $@ --command "make $@"

clean:
	rm -rf build
