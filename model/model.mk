# load-pull of the chain at n1, outside CI; the tables in model/results are committed

PYTHON ?= python3
CONFIG ?= signoff/pa.toml
CORNERS ?= tt ss_hot ff_hot
JOBS ?= 3
# a cells.spice of a signoff run (an extracted core, or a frozen copy of spice/) in place of spice/
LOADPULL_CELLS ?=
MODEL_WORK := build/work/model

.PHONY: loadpull $(addprefix loadpull-,$(CORNERS))

loadpull: $(addprefix loadpull-,$(CORNERS))

# the branch bench is run first for its deck header, so each corner's models are exactly signoff's
$(addprefix loadpull-,$(CORNERS)): loadpull-%:
	mkdir -p $(MODEL_WORK)
	signoff sim $(CONFIG) branch --corner $* --out $(MODEL_WORK)/branch_$* > $(MODEL_WORK)/branch_$*.log 2>&1 \
	  || { tail -n 20 $(MODEL_WORK)/branch_$*.log; exit 1; }
	$(PYTHON) -m model.loadpull --corner $* --header-from $(MODEL_WORK)/branch_$* --jobs $(JOBS) $(if $(LOADPULL_CELLS),--cells $(LOADPULL_CELLS))

# the model's fitted drain model against the recorded grids; each corner's model run is kept
# in build/work/model/check_CORNER
DRAIN_CHECK_CORNERS ?= tt ss_hot ff_hot

.PHONY: drain-check $(addprefix drain-check-,$(DRAIN_CHECK_CORNERS))

drain-check: $(addprefix drain-check-,$(DRAIN_CHECK_CORNERS))

$(addprefix drain-check-,$(DRAIN_CHECK_CORNERS)): drain-check-%:
	mkdir -p $(MODEL_WORK)
	@# signoff sim exits non-zero on a missed row as well, so the run is judged by its record
	-signoff sim $(CONFIG) model --corner $* --samples 0 --out $(MODEL_WORK)/check_$* > $(MODEL_WORK)/check_$*.log 2>&1
	test -s $(MODEL_WORK)/check_$*/spec/model/$*/model.json || { tail -n 20 $(MODEL_WORK)/check_$*.log; exit 1; }
	$(PYTHON) -m model.check $(MODEL_WORK)/check_$*/spec/model/$*/model.json model/results/loadpull_$*.csv \
	  --out model/results/drain_check_$*.csv
