PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/pa.toml

.PHONY: all test check signoff sim branch plots clean

all: rtl

include rtl/rtl.mk
include benches/crossings.mk
include benches/stress.mk
include benches/rewake.mk
include layout/layout.mk
include model/model.mk

test: rtl rtl-test
	$(PYTHON) -m unittest discover -s tests -v

# the drawn core and the macro on its extraction run side by side; each verdict is the last line of its log
# the core's few runs take two cores, so fewer runs share the cores while the macro's runs start
signoff: rtl layout
	mkdir -p build/logs
	signoff run -j 2 signoff/pa_core.toml > build/logs/signoff_pa_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG) > build/logs/signoff_pa.log 2>&1; macro=$$?; \
	wait $$core; core=$$?; \
	cat build/logs/signoff_pa_core.log build/logs/signoff_pa.log; \
	[ $$core -eq 0 ] && [ $$macro -eq 0 ]

# the tests, the sequencer and the layout build side by side, then the sign-off
check:
	$(MAKE) -j3 test rtl layout
	$(MAKE) signoff

# one bench at one corner, for example: make sim BENCH=rf CORNER=ss_hot
sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

branch: layout
	signoff sim $(CONFIG) branch --corner $(CORNER)

# datasheet plots and tables from one whole sign-off run, named by RUN, in RUN_DIR
RUN_DIR ?= build/signoff/pa
plots:
	@test -n "$(RUN)" || { echo "make plots needs RUN, the name of the sign-off run"; exit 1; }
	$(PYTHON) doc/plots.py $(RUN_DIR)/spec "$(RUN)"
	$(PYTHON) doc/tables.py $(RUN_DIR) "$(RUN)"
	$(PYTHON_EXE) layout/power_path.py $(RUN_DIR) "$(RUN)"

clean:
	rm -rf build
