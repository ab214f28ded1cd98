# crossing runs outside ci; each run keeps its own folder and log under build/crossings
CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS_OUT := build/crossings
CROSSING_CORNERS := ss_cold_low_rc ff_low_supply_hot ff_hot_high_rc
CROSSING_BENCHES := startup shifter buffer branch sequencer
JOBS ?= 3

.PHONY: crossings

# every block's shortest bench at each crossing, the rf bench at 2.44 GHz only,
# and the shifters at vccd 1.62 V with vdd 3.6 V
crossings: rtl
	mkdir -p $(CROSSINGS_OUT)
	status=0; \
	for corner in $(CROSSING_CORNERS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner -j $(JOBS) \
	            --out $(CROSSINGS_OUT)/$${bench}_$$corner > $(CROSSINGS_OUT)/$${bench}_$$corner.log 2>&1 || status=1; \
	    done; \
	    signoff sim $(CROSSINGS_CONFIG) rf --corner $$corner --at freq=2.44e9 -j $(JOBS) \
	        --out $(CROSSINGS_OUT)/rf_$$corner > $(CROSSINGS_OUT)/rf_$$corner.log 2>&1 || status=1; \
	done; \
	for corner in tt ff_hot; do \
	    signoff sim $(CROSSINGS_CONFIG) shifter --corner $$corner --at vccd=1.62 --at vdd=3.6 -j $(JOBS) \
	        --out $(CROSSINGS_OUT)/shifter_$${corner}_vccd_low > $(CROSSINGS_OUT)/shifter_$${corner}_vccd_low.log 2>&1 || status=1; \
	done; \
	grep -h "^row\|Error\|error" $(CROSSINGS_OUT)/*.log > $(CROSSINGS_OUT)/summary.txt; \
	cat $(CROSSINGS_OUT)/summary.txt; \
	exit $$status
