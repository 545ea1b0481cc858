#------------------------------------------------------------------------------
# Makefile  cocotb bench of ilcm_ctrl on Icarus
#------------------------------------------------------------------------------
ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

SIM             ?= icarus
TOPLEVEL_LANG   ?= verilog
TOPLEVEL        := ilcm_ctrl
MODULE          := test_ilcm_ctrl
VERILOG_SOURCES := $(ROOT)/rtl/ilcm_ctrl.sv $(ROOT)/rtl/ilcm_regs.sv $(ROOT)/rtl/ilcm_watchdog.sv
SIM_BUILD       ?= $(ROOT)/build/cocotb
COCOTB_RESULTS_FILE ?= $(SIM_BUILD)/results.xml

# Both spellings, so that cocotb 2 takes the names without a warning
COCOTB_TOPLEVEL     := $(TOPLEVEL)
COCOTB_TEST_MODULES := $(MODULE)

export PYTHONPATH := $(ROOT)/tb:$(ROOT):$(PYTHONPATH)
export ILCM_CHECKS ?= $(SIM_BUILD)/checks.txt

include $(shell cocotb-config --makefiles)/Makefile.sim
