# klatick build, tests and sign-off

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CONFIG := signoff/klatick.toml
ARRAY_CONFIG := signoff/trim_array.toml

.PHONY: all rtl layout top flow test unit signoff pending model-curves clean

all: rtl layout

# Compile the counter for co-simulation and the logic self-check
rtl: build/rtl/clock_ready.vvp build/rtl/klatick_logic_tb.vvp

build/rtl/clock_ready.vvp: rtl/clock_ready.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/klatick_logic_tb.vvp: rtl/clock_ready.sv rtl/klatick_logic.sv tests/klatick_logic_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v $^

# Draw the trim array and measure the project's own layout rules on it
layout: build/gds/trim_array.gds

build/gds/trim_array.gds: layout/trim_array.py scripts/gen_trim_array.py
	$(LAYOUT_PYTHON) layout/trim_array.py -o $@
	$(LAYOUT_PYTHON) layout/rules.py $@

# Run the whole macro at the typical corner, with its progress
top: rtl layout
	@rm -rf build/signoff/top build/top.log
	@echo "top: simulating the whole macro at tt, about 4 CPU-minutes"
	@signoff sim $(CONFIG) top --corner tt --out build/signoff/top > build/top.log 2>&1 & \
	pid=$$!; shown=0; \
	while kill -0 $$pid 2>/dev/null; do \
	    sleep 5; \
	    lines=$$(grep -a -h "^top:" build/signoff/top/spec/top/tt/run.log 2>/dev/null | wc -l); \
	    if [ "$$lines" -gt "$$shown" ]; then \
	        grep -a -h "^top:" build/signoff/top/spec/top/tt/run.log | tail -n +$$((shown + 1)); shown=$$lines; \
	    fi; \
	done; \
	wait $$pid; status=$$?; cat build/top.log; exit $$status

# Take the ready logic through the stock OpenROAD flow, about 1.5 CPU-minutes
flow:
	$(PYTHON) flow/run_flow.py

# Write the model's curves from the model bench's parameter files at tt, ss_cold and ff_hot
# A corner whose file is missing runs the model bench there first, about 3 CPU-minutes.
MODEL_CORNERS := tt ss_cold ff_hot
model_parameters = build/signoff/model_$(1)/spec/model/$(1)/model_parameters.txt

model-curves: rtl layout
	@for corner in $(MODEL_CORNERS); do \
	    file=build/signoff/model_$$corner/spec/model/$$corner/model_parameters.txt; \
	    if [ ! -f $$file ]; then \
	        echo "model-curves: running the model bench at $$corner"; \
	        signoff sim $(CONFIG) model --corner $$corner -j 1 --out build/signoff/model_$$corner || exit 1; \
	    fi; \
	done
	$(PYTHON) model/curves.py $(foreach corner,$(MODEL_CORNERS),$(corner)=$(call model_parameters,$(corner)))

# Run the project's own tests
unit: rtl layout
	$(PYTHON) -m pytest -q tests

# Run every sign-off check and show what stays open
signoff: rtl layout
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Sign off the macro and the drawn array, and keep the pending list in view whatever the verdicts
test: unit
	signoff run $(CONFIG); macro=$$?; \
	signoff run $(ARRAY_CONFIG); array=$$?; \
	echo "signoff/pending:"; cat signoff/pending; \
	echo "make test: macro sign-off exit $$macro, array sign-off exit $$array"; \
	[ $$macro -eq 0 ] && [ $$array -eq 0 ]

clean:
	rm -rf build
