# -----------------------------------------------------------------------------
# Makefile  build, simulate and sign off the shunt amplifier
# -----------------------------------------------------------------------------
CONFIG  ?= signoff/stayzero.toml
BENCH   ?= system
PYTHON  ?= python3

.PHONY: all sim test signoff typical slow fast mismatch crossings fbnet pending clean

all: cosim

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

pending:
	@cat signoff/pending

clean:
	rm -rf build
