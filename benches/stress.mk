# stress sweep at ff_hot over the eight loads of |G| = 0.5, each with its best code and with the 50 ohm code,
# outside ci; each case keeps its own folder and log under build/stress
STRESS_CASES := benches/stress_cases.csv
STRESS_OUT := build/stress
JOBS ?= 3

.PHONY: stress

stress: rtl layout
	mkdir -p $(STRESS_OUT)
	tail -n +2 $(STRESS_CASES) | grep -v '^#' | tr ',' ' ' | xargs -P $(JOBS) -L 1 sh -c \
	    'signoff sim $(CONFIG) stress --corner ff_hot --at load_deg=$$1 --at code1=$$2 --at code2=$$3 -j 1 \
	        --out $(STRESS_OUT)/$$0 > $(STRESS_OUT)/$$0.log 2>&1'
	grep -h "^stress" $(STRESS_OUT)/*.log | tee $(STRESS_OUT)/summary.txt
	! grep -L "^stress ff_hot.*vds_max_v" $(STRESS_OUT)/*.log | grep .
