# second wake after a set sleep, swept outside ci; each corner keeps its own folder and log under build/rewake
# ss_cold takes 50 to 100 ns in 2 ns steps, each 0.2 ns past a clock edge, and every corner also takes the
# short sleeps in which the bias core is only partly down (about 1 to 3 ns)
# the corners run side by side, ss_cold with the most lengths on 4 jobs; signoff sim ran two runs at a time even
# with -j 1, so the sweep ran up to ten runs at once on 8 cores
REWAKE_OUT := build/rewake
REWAKE_CORNERS := tt ss_cold ss_hot ff_hot
REWAKE_LONG := $(shell seq -s n, 50.2 2 100.2)n
REWAKE_SLEEP_tt := 1.1n,1.5n,2.5n,10.2n,30.2n,50.2n,68n,100.2n
REWAKE_SLEEP_ss_cold := 1.2n,1.5n,1.8n,2.6n,5n,10.2n,20.2n,30.2n,40.2n,$(REWAKE_LONG)
REWAKE_SLEEP_ss_hot := 1.5n,1.8n,3.1n,10.2n,30.2n,50.2n,68n,100.2n
REWAKE_SLEEP_ff_hot := 1n,2n,3n,10.2n,30.2n,50.2n,68n,100.2n
REWAKE_JOBS_tt := 1
REWAKE_JOBS_ss_cold := 4
REWAKE_JOBS_ss_hot := 1
REWAKE_JOBS_ff_hot := 1

.PHONY: rewake-sweep

rewake-sweep: rtl layout
	rm -rf $(REWAKE_OUT)
	mkdir -p $(REWAKE_OUT)
	$(foreach corner,$(REWAKE_CORNERS),{ signoff sim $(CONFIG) rewake --corner $(corner) \
	    --at sleep=$(REWAKE_SLEEP_$(corner)) -j $(REWAKE_JOBS_$(corner)) --out $(REWAKE_OUT)/$(corner) \
	    > $(REWAKE_OUT)/$(corner).log 2>&1; echo $$? > $(REWAKE_OUT)/$(corner).status; } & ) wait
	grep -h "^rewake" $(REWAKE_OUT)/*.log | tee $(REWAKE_OUT)/summary.txt
	$(PYTHON) doc/rewake_table.py $(REWAKE_OUT) "make rewake-sweep on commit $$(git describe --always --dirty)"
	! grep -L -x 0 $(REWAKE_OUT)/*.status | grep .
