#==============================================================================
# Makefile  Build, test and sign-off targets of CIRF
#==============================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
BUILD    := build
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

RTL      := rtl/cal_sar.sv rtl/cal_sar_cosim.sv
VVP      := $(BUILD)/rtl/cal_sar_cosim.vvp

.PHONY: all rtl unit signoff test function clean

all: rtl

#------------------------------------------------------------------------------
# Calibration logic for d_cosim
#------------------------------------------------------------------------------
rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

#------------------------------------------------------------------------------
# Tests
#------------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

test: rtl unit signoff

#------------------------------------------------------------------------------
# Main job: whole circuit at the typical corner
#------------------------------------------------------------------------------
function: rtl
	$(SIGNOFF) sim signoff/cirf.toml function --corner typical

clean:
	rm -rf $(BUILD)
