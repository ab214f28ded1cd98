PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/pa.toml

.PHONY: all test check signoff sim branch plots clean

all: rtl

include rtl/rtl.mk
include benches/crossings.mk

test: rtl rtl-test
	$(PYTHON) -m unittest discover -s tests -v

signoff: rtl
	signoff run $(CONFIG)

check: test signoff

# one bench at one corner, for example: make sim BENCH=rf CORNER=ss_hot
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

branch:
	signoff sim $(CONFIG) branch --corner $(CORNER)

# datasheet plots from the last whole sign-off run
plots:
	$(PYTHON) doc/plots.py build/signoff/pa/spec

clean:
	rm -rf build
