# ------------------------------------------------------------------------------
# Makefile.inc   Build and bench rules of the conversion logic
# ------------------------------------------------------------------------------
# Included by the project Makefile, so every path is relative to the root.

IVERILOG       ?= iverilog
NGSPICE        ?= ngspice

LOGIC_DIR      := build/logic
LOGIC_RTL      := logic/ilivet_ctrl.sv
LOGIC_COSIM    := $(LOGIC_DIR)/ilivet_ctrl.vvp

.PHONY: logic logic-bench convert-stub

# ------------------------------------------------------------------------------
# Compiled logic for d_cosim
# ------------------------------------------------------------------------------
logic: $(LOGIC_COSIM)

$(LOGIC_COSIM): $(LOGIC_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -DILIVET_COSIM -s ilivet_ctrl_cosim -o $@ $<

# ------------------------------------------------------------------------------
# Self-checking testbenches, as sign-off runs them
# ------------------------------------------------------------------------------
logic-bench:
	python3 benches/logic.py

# ------------------------------------------------------------------------------
# One conversion with a stand-in clock for the core
# ------------------------------------------------------------------------------
# ngspice neither expands $ROOT in a model card nor keeps the case of its
# strings, so the copy of the deck reaches the project through a link of a
# lower-case name in its run folder, as the sign-off tool does.
STUB_DIR       := $(LOGIC_DIR)/convert_stub

convert-stub: $(LOGIC_COSIM)
	mkdir -p $(STUB_DIR)
	ln -sfn $(CURDIR) $(STUB_DIR)/root
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $(STUB_DIR)/.spiceinit
	sed 's|$$ROOT|./root|g' benches/convert_stub.sp > $(STUB_DIR)/convert_stub.sp
	cd $(STUB_DIR) && SPICE_USERINIT_DIR=. $(NGSPICE) -b convert_stub.sp
