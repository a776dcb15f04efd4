MISMATCH_CONFIG ?= signoff/burcyc.toml
MISMATCH_BENCH ?= converter_mismatch
MISMATCH_SAMPLES ?= 16
MISMATCH_CODES ?= 37,140,243,347,450,573,676,780,883,986
MISMATCH_RUN ?= build/mismatch
MISMATCH_DOC ?= doc/mismatch.rst
MISMATCH_CORES ?= 2
# the record names the core it was run on: the commit, marked dirty if the tree differs from it,
# and the netlists that the converter_mismatch bench of signoff/burcyc.toml simulates
MISMATCH_COMMIT ?= $(shell git describe --always --dirty --abbrev=7)
MISMATCH_NETLISTS ?= the extraction of the drawn mdac assembly with the wells' junctions, and the schematics \
	of the other blocks

.PHONY: mismatch-runs

# fixed-seed converter runs at tt, recorded in doc/mismatch.rst
# a sample that misses 2 LSB must still reach the table, so the exit status of signoff sim is
# ignored, and the table script fails instead on any sample that left no figures
mismatch-runs: cosim
	-signoff sim $(MISMATCH_CONFIG) $(MISMATCH_BENCH) --corner tt --samples $(MISMATCH_SAMPLES) \
		-D mismatch_codes=$(MISMATCH_CODES) --out $(MISMATCH_RUN) -j $(MISMATCH_CORES)
	python3 scripts/mismatch_table.py $(MISMATCH_RUN) --bench $(MISMATCH_BENCH) --samples $(MISMATCH_SAMPLES) \
		--commit "$(MISMATCH_COMMIT)" --netlists "$(MISMATCH_NETLISTS)" --out $(MISMATCH_DOC)

SWEEP_RUN ?= build/sweeps

.PHONY: duty-sweep common-mode-runs crossings crossing-converter

# converter at 45 and 55 % clock duty, at the slow and hot corner where settling is shortest
duty-sweep: cosim
	mkdir -p $(SWEEP_RUN)
	pids=""; for duty in 0.45 0.55; do \
		signoff sim signoff/burcyc.toml converter --corner ss_hot -D duty=$$duty \
			--out $(SWEEP_RUN)/duty_$$duty -j 1 > $(SWEEP_RUN)/duty_$$duty.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(SWEEP_RUN)/duty_*.log; exit $$status

# converter with the inputs' common mode 50 mV either side of vcm, at the two headroom extremes
common-mode-runs: cosim
	mkdir -p $(SWEEP_RUN)
	pids=""; for common in 0.80 0.90; do for corner in ss_cold ff_hot; do \
		signoff sim signoff/burcyc.toml converter --corner $$corner -D input_common=$$common \
			--out $(SWEEP_RUN)/common_$${common}_$$corner -j 1 \
			> $(SWEEP_RUN)/common_$${common}_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(SWEEP_RUN)/common_*.log; exit $$status

# each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := ss_cold_rclow,ff_hot_low_rchigh,sf_cold_low,sf_hot_low,fs_cold_low,fs_hot_low,tt_cold_high
crossings: cosim
	signoff sim sweeps/crossings.toml ota_ac boost_loop cm_loop diff_loop comparator clkgen bootsw mdac_sw settling \
		--corner $(CROSSINGS) --samples 0 --out $(SWEEP_RUN)/crossings -j $(MISMATCH_CORES)

# the converter at the crossing that came out worst in the block benches
WORST_CROSSING ?= ss_cold_rclow
crossing-converter: cosim
	signoff sim sweeps/crossings.toml converter --corner $(WORST_CROSSING) --out $(SWEEP_RUN)/crossing_converter -j 1
