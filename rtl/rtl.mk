COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/burcyc_ctrl_cosim.so
CTRL_SOURCES := rtl/burcyc_ctrl_cosim.v rtl/burcyc_ctrl.sv

.PHONY: cosim ctrl-lint ctrl-cells ctrl-test

cosim: $(COSIM_LIB)

# vlnggen names the library after the first .v file and leaves an old one in place on failure
$(COSIM_LIB): $(CTRL_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -n -- vlnggen -Wall --top-module burcyc_ctrl_cosim $(abspath $(CTRL_SOURCES))
	test -f $@

ctrl-lint:
	verilator --lint-only -Wall --top-module burcyc_ctrl_cosim $(CTRL_SOURCES)

ctrl-cells:
	yosys -p "read_slang rtl/burcyc_ctrl.sv; synth -top burcyc_ctrl; stat"

ctrl-test: $(COSIM_LIB)
	python3 -m pytest -q tests/test_ctrl.py
