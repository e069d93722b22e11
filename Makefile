export TMPDIR ?= /tmp

# PYTHON ENVIRONMENT
# The requirements go into a virtual environment under build/, because pip refuses to install
# into a system interpreter that is externally managed. Every Python step and every post script
# that signoff starts runs from it.
VENV := build/venv
PYTHON := $(VENV)/bin/python
SYSTEM_PATH := $(PATH)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SEQ_NETLIST := build/cmult_seq.spice
SEQ_FINAL := build/flow/results/sky130hd/cmult_seq/base/6_final.v
SEQ_PORTS := clk,en,rst_n,pd,pd_n,pre,pre_n,boost,boost_n,boostl,boostl_n,conn,conn_n  # as cmult_top places them

.PHONY: all views characterise venv flow seq gmid plots gmin unit signoff test clean

# FIRST BUILD
# Every view of the IP, then the capacitor characterised at the typical corner.
all: views characterise

views: layout seq gmid

characterise: views
	signoff sim signoff/cmult.toml zs --corner tt --samples 0

venv: $(VENV)/stamp

$(VENV)/stamp: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# SEQUENCER THROUGH THE FLOW
# The kit's OpenROAD flow routes the sequencer, and its final netlist becomes the SPICE subcircuit.
flow: $(SEQ_FINAL)

$(SEQ_FINAL): rtl/cmult_seq.sv flow/config.mk flow/cmult_seq.sdc flow/run.sh
	env PATH="$(SYSTEM_PATH)" flow/run.sh

seq: $(SEQ_NETLIST)

$(SEQ_NETLIST): $(SEQ_FINAL) tools/seq_netlist.py | $(VENV)/stamp
	$(PYTHON) tools/seq_netlist.py --ports $(SEQ_PORTS) $< $@

# GM/ID TABLES
gmid: build/gmid/tt.csv

build/gmid/tt.csv: tools/gmid.py | $(VENV)/stamp
	$(PYTHON) tools/gmid.py --out build/gmid

# LAYOUT
# The drawn core, which signoff/core.toml judges, and its picture for the README.
.PHONY: layout

layout: build/layout/cmult_core.gds

build/layout/cmult_core.gds: layout/core.py | $(VENV)/stamp
	mkdir -p build/layout
	$(PYTHON) layout/core.py $@

signoff: layout

plots: doc/plots/core_layout.png doc/plots/seq_layout.png | $(VENV)/stamp

doc/plots/core_layout.png: build/layout/cmult_core.gds tools/plot_layout.py
	$${PYTHON_EXE:-python3} tools/plot_layout.py $< $@

# Wells, implants and cell boundaries are hidden, because they cover the rows of fill cells.
doc/plots/seq_layout.png: $(SEQ_FINAL) tools/plot_layout.py
	$${PYTHON_EXE:-python3} tools/plot_layout.py --width 600 --hide 64/20,64/59,78/44,81/4,93/44,94/20,95/20,122/16,236/0 \
	  $(dir $(SEQ_FINAL))6_final.gds $@

# PLOTS AND RECORDED RUNS
# plots reads the bench runs of the last sign-off run.
plots:
	$(PYTHON) tools/gmid.py --out build/gmid --plot doc/plots/gmid.png
	$(PYTHON) tools/plot_zs.py build/signoff/cmult/spec/zs doc/plots/zs.png
	$(PYTHON) tools/plot_model.py build/signoff/cmult/spec/model doc/plots/zs_model.png
	$(PYTHON) tools/plot_datasheet.py build/signoff/cmult/spec doc/plots

gmin: | $(VENV)/stamp
	$(PYTHON) tools/zs_gmin.py --corner tt --corner ss_cold --gmin 1e-15 --gmin 1e-16

# TESTS AND SIGN-OFF
unit: views | $(VENV)/stamp
	$(PYTHON) -m pytest -q tests

signoff: flow seq gmid | $(VENV)/stamp
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: unit signoff

# LONG RUNS
# Outside CI. Each target writes its record under runs/, failures too, and runs at most two
# simulations at a time (LONG_JOBS=N for more), on the extracted core that the layout target draws.
LONG_JOBS ?= 2

.PHONY: drift crossings mc trim_mc compliance filter_mc

drift crossings mc trim_mc compliance filter_mc: seq layout | $(VENV)/stamp
	$(PYTHON) tools/long_runs.py $@ --jobs $(LONG_JOBS) --command "make $@ LONG_JOBS=$(LONG_JOBS)"

clean:
	rm -rf build
