#------------------------------------------------------------------------------
# Makefile  Build, loop run, block benches and tests of ilcm
#------------------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt
RUNS    := build/runs
VVP_DIR := build/rtl
export TMPDIR ?= /tmp

.PHONY: all rtl loop tables test pytest rtl-test signoff pending clean blocks \
        r1 r2 r7 r8 r9 vco-tune pulse-width bbpd-offset div-chain bias-restart rdac-steps cosim-check \
        quad r9-corners crossings-divider

# main job
all: rtl loop

rtl: $(VVP_DIR)/ilcm_ctrl.vvp

$(VVP_DIR)/ilcm_ctrl.vvp: rtl/*.sv benches/loop_logic.sv
	mkdir -p $(VVP_DIR)
	iverilog -g2012 -o $@ -s loop_logic rtl/*.sv benches/loop_logic.sv

loop: rtl
	$(PYTHON) benches/ilcm_bench.py loop --corner $(CORNER) --plot doc/lock_transient.png

tables:
	$(PYTHON) tables/make_tables.py

# block benches of the design review
r1:
	$(PYTHON) benches/spice.py benches/r1_modes.sp --corner $(CORNER)
r2:
	$(PYTHON) benches/r2_dtc_step.py --corner $(CORNER)
r7:
	$(PYTHON) benches/r7_injector.py --corner $(CORNER)
r8:
	$(PYTHON) benches/r8_dtc_update.py --corner $(CORNER)
r9:
	$(PYTHON) benches/spice.py benches/r9_tspc_reset.sp --corner $(CORNER)

# block benches of the cells
vco-tune:
	$(PYTHON) benches/vco_tune.py --corner $(CORNER)
pulse-width:
	$(PYTHON) benches/spice.py benches/pulsegen_width.sp --corner $(CORNER)
bbpd-offset:
	$(PYTHON) benches/bbpd_offset.py --corner $(CORNER)
div-chain:
	$(PYTHON) benches/spice.py benches/div_chain.sp --corner $(CORNER)
quad:
	$(PYTHON) benches/quad.py --corner $(CORNER)
r9-corners:
	for corner in tt slow fast; do \
	  $(PYTHON) benches/spice.py benches/r9_tspc_reset.sp --corner $$corner || exit 1; done
crossings-divider:
	for corner in slow_cold fast_hot_low ss_passive_bcs ff_passive_wcs; do \
	  $(PYTHON) benches/spice.py benches/div_chain.sp --corner $$corner || exit 1; done
bias-restart:
	$(PYTHON) benches/bias_restart.py --corner $(CORNER)
rdac-steps:
	$(PYTHON) benches/rdac_steps.py --corner $(CORNER)
cosim-check:
	mkdir -p $(RUNS)/cosim_check/$(CORNER)
	iverilog -g2012 -s loop_logic -o $(RUNS)/cosim_check/$(CORNER)/loop_logic.vvp rtl/*.sv benches/loop_logic.sv
	$(PYTHON) benches/spice.py benches/cosim_check.sp --corner $(CORNER)

blocks: r1 r2 r7 r8 r9 vco-tune pulse-width bbpd-offset div-chain bias-restart rdac-steps

# tests
test: pytest rtl-test

pytest:
	$(PYTHON) -m pytest -q tests

rtl-test:
	mkdir -p $(VVP_DIR)
	iverilog -g2012 -o $(VVP_DIR)/ctrl_tb.vvp -s ctrl_tb rtl/*.sv tb/ctrl_tb.sv
	vvp -n $(VVP_DIR)/ctrl_tb.vvp | tee $(VVP_DIR)/ctrl_tb.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' $(VVP_DIR)/ctrl_tb.log

# sign-off
signoff: rtl
	signoff run signoff/ilcm.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
