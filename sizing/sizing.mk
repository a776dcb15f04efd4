SIZING_BUILD ?= build/sizing

.PHONY: sizing sizing-size

sizing:
	python3 -m sizing.gmid all --build $(SIZING_BUILD) --jobs 2

sizing-size:
	python3 -m sizing.gmid size --build $(SIZING_BUILD)
