CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml signoff/scratch_%.toml,$(CONFIGS))

.PHONY: all build convert test pytest signoff pending clean

all: build

include rtl/rtl.mk
include sizing/sizing.mk
include sweeps/sweeps.mk
include layout/layout.mk

build: cosim

convert: build
	signoff sim signoff/burcyc.toml converter --corner tt

pytest: build
	python3 -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "open items (signoff/pending):"
	@grep -v -e '^#' -e '^$$' signoff/pending || echo "none"


test: pytest signoff pending

clean:
	rm -rf build
