# -----------------------------------------------------------------------------
# Makefile  build, simulate and sign off the shunt amplifier
# -----------------------------------------------------------------------------
CONFIG     ?= signoff/stayzero.toml
BENCH      ?= system
PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC    ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all sim test signoff typical slow fast mismatch crossings fbnet layout layout_png datasheet_plots error_budget results pending clean

all: cosim layout

include mk/sequencer.mk

# whole circuit at typical, offset before and after nulling
sim: all
	signoff sim $(CONFIG) system --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# one bench at one corner set, for example make slow BENCH=loop_null1
typical: all
	signoff sim $(CONFIG) $(BENCH) --corner tt
slow: all
	signoff sim $(CONFIG) $(BENCH) --corner ss_cold
fast: all
	signoff sim $(CONFIG) $(BENCH) --corner ff_hot
mismatch: all
	signoff sim $(CONFIG) $(BENCH) --corner tt --samples 10

# block benches at the corner crossings, outside CI
crossings: all
	$(PYTHON) tools/crossings.py doc/crossings.rst

fbnet:
	$(PYTHON) tools/gen_fbnet.py ip/fbnet.spice

# drawn core
layout: build/layout/az_core.gds

build/layout/hold.gds: build/layout/az_core.gds

# Cells saved by an earlier run would be loaded and drawn over, so they go
# first. Magic reads stdin on a script error, hence /dev/null.
build/layout/az_core.gds: layout/az_core.tcl layout/op1.tcl layout/hold.tcl
	mkdir -p build/layout
	rm -f build/layout/*.mag $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/az_core.tcl \
	    < /dev/null > magic.log 2>&1 || (tail -20 magic.log; false)
	test -s $@ || (tail -20 build/layout/magic.log; false)
	test -s build/layout/hold.gds || (tail -20 build/layout/magic.log; false)

layout_png: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout/az_core.gds doc/az_core_layout.png 1200

# datasheet plots from the run folders of a sign-off run
RUNS ?= build/signoff/stayzero
datasheet_plots:
	$(PYTHON) tools/datasheet_plots.py $(RUNS)

# error budget from the model bench's runs of a sign-off run
error_budget:
	$(PYTHON) model/budget.py $(RUNS)/spec/model/tt $(RUNS)/spec/model/ss_cold \
	    $(RUNS)/spec/model/ff_hot > doc/error_budget.rst.new
	mv doc/error_budget.rst.new doc/error_budget.rst

# results tables of the README and the datasheet from the reports of whole runs
SIGNOFF_RUNS ?= build/signoff
results:
	$(PYTHON) tools/results.py --runs $(SIGNOFF_RUNS)

pending:
	@cat signoff/pending

clean:
	rm -rf build
