# klatick build, tests and sign-off

PYTHON ?= python3
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CONFIG := signoff/klatick.toml

.PHONY: all rtl top test unit signoff pending clean

all: rtl

# Compile the counter for co-simulation and the logic self-check
rtl: build/rtl/clock_ready.vvp build/rtl/klatick_logic_tb.vvp

build/rtl/clock_ready.vvp: rtl/clock_ready.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/klatick_logic_tb.vvp: rtl/clock_ready.sv rtl/klatick_logic.sv tests/klatick_logic_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v $^

# Run the whole macro at the typical corner
top: rtl
	signoff sim $(CONFIG) top --corner tt

# Run the project's own tests
unit: rtl
	$(PYTHON) -m pytest -q tests

# Run every sign-off check and show what stays open
signoff: rtl
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Keep the pending list in view whatever the verdict
test: unit
	signoff run $(CONFIG); status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
