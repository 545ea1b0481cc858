#------------------------------------------------------------------------------
# Makefile  Build, loop run, block benches and tests of ilcm
#------------------------------------------------------------------------------
PYTHON  ?= python3
PYTHON_EXE ?= python3
CORNER  ?= tt
RUNS    := build/runs
VVP_DIR := build/rtl
export TMPDIR ?= /tmp

.PHONY: all rtl loop loop-long loop-null crossings-loop tables test pytest rtl-test signoff pending clean \
        blocks r1 r2 r7 r8 r9 vco-tune pulse-width bbpd-offset div-chain bias-restart rdac-steps cosim-check \
        synth reset-test cocotb logic quad r9-corners crossings-divider r2-half-step crossings-dtc \
        layout layout-plot

# main job
all: rtl layout loop

rtl: $(VVP_DIR)/ilcm_ctrl.vvp

$(VVP_DIR)/ilcm_ctrl.vvp: rtl/*.sv benches/loop_logic.sv
	mkdir -p $(VVP_DIR)
	iverilog -g2012 -o $@ -s loop_logic rtl/*.sv benches/loop_logic.sv

loop: rtl
	$(PYTHON) benches/ilcm_bench.py loop --corner $(CORNER) --plot doc/lock_transient.png

# the whole 40-cycle transistor run, preset to +2 MHz
loop-long: rtl
	$(PYTHON) benches/ilcm_bench.py long --corner $(CORNER)

# settling runs at the FTL's null and 0.5 MHz below it
loop-null: rtl
	$(PYTHON) benches/ilcm_bench.py null --corner $(CORNER)

# block and settling runs at the crossings of the ranges
crossings-loop: rtl
	for corner in slow_cold fast_hot_low ss_passive_bcs ff_passive_wcs; do \
	    $(PYTHON) benches/ilcm_bench.py settle --corner $$corner || echo "crossings-loop: $$corner failed"; \
	done

tables:
	$(PYTHON) tables/make_tables.py

# block benches of the design review
r1:
	$(PYTHON) benches/spice.py benches/r1_modes.sp --corner $(CORNER)
r2:
	$(PYTHON) benches/r2_dtc_step.py --corner $(CORNER)
r7:
	$(PYTHON) benches/r7_injector.py --corner $(CORNER) --jobs $(INJECT_JOBS)
r8:
	$(PYTHON) benches/r8_dtc_update.py --corner $(CORNER)
r2-half-step:
	$(PYTHON) benches/r2_dtc_step.py --corner $(CORNER) --max-step 2.5e-12 --run $(RUNS)/r2_half_step/$(CORNER)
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
wake:
	$(PYTHON) benches/wake.py --corner $(CORNER)
standby:
	signoff sim signoff/ilcm.toml standby --corner $(CORNER)
cosim-check:
	mkdir -p $(RUNS)/cosim_check/$(CORNER)
	iverilog -g2012 -s loop_logic -o $(RUNS)/cosim_check/$(CORNER)/loop_logic.vvp rtl/*.sv benches/loop_logic.sv
	$(PYTHON) benches/spice.py benches/cosim_check.sp --corner $(CORNER)

# shortest bench of the DTC at the crossings of the ranges
DTC_CROSSINGS := slow_cold fast_hot_low ss_passive_bcs ff_passive_wcs
crossings-dtc:
	status=0; for corner in $(DTC_CROSSINGS); do \
	    $(PYTHON) benches/r2_dtc_step.py --corner $$corner || status=1; \
	done; exit $$status

blocks: r1 r2 r7 r8 r9 vco-tune pulse-width bbpd-offset div-chain bias-restart rdac-steps

# drawn quadrature divider
# The kit's PCells need the klayout module, which $(PYTHON_EXE) has.
layout:
	$(PYTHON_EXE) layout/quaddiv.py

layout-plot: layout
	$(PYTHON) layout/plot.py build/layout/quaddiv.gds doc/layout_quaddiv.png \
	    --title "quaddiv, build/layout/quaddiv.gds from make layout"

# tests
test: pytest rtl-test reset-test

pytest:
	$(PYTHON) -m pytest -q tests

# logic
RTL       := rtl/ilcm_ctrl.sv rtl/ilcm_regs.sv rtl/ilcm_watchdog.sv
SYNTH_DIR := build/synth

# Any latch, before or after mapping, fails the target. read_slang turns an
# always_comb that misses a branch into a logic loop instead, so check -assert
# fails on that too.
synth:
	mkdir -p $(SYNTH_DIR)
	TERM=dumb yosys -q -l $(SYNTH_DIR)/ilcm_ctrl.log -p "read_slang $(RTL) --top ilcm_ctrl; \
	    hierarchy -check -top ilcm_ctrl; proc; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr; \
	    check -assert; synth -top ilcm_ctrl -flatten; select -assert-none t:\$$_DLATCH* t:\$$_SR_*; stat; \
	    write_json $(SYNTH_DIR)/ilcm_ctrl.json"

reset-test:
	mkdir -p build/reset
	iverilog -g2012 -s reset_test -o build/reset/reset_test.vvp $(RTL) benches/loop_logic.sv tb/reset_test.sv
	cd build/reset && vvp -n reset_test.vvp | tee reset_test.log
	grep -q '^reset_unknowns = 0$$' build/reset/reset_test.log

# cocotb cases around the model, then both figures of the logic bench
cocotb:
	$(MAKE) -C tb

logic:
	$(PYTHON) tb/logic_bench.py

# stock OpenROAD flow of ilcm_ctrl, routed and timed at slow and fast
NUM_CORES ?= 2
.PHONY: flow
flow:
	NUM_CORES=$(NUM_CORES) $(PYTHON) flow/flow_bench.py

rtl-test:
	mkdir -p $(VVP_DIR)
	iverilog -g2012 -o $(VVP_DIR)/ctrl_tb.vvp -s ctrl_tb rtl/*.sv tb/ctrl_tb.sv
	vvp -n $(VVP_DIR)/ctrl_tb.vvp | tee $(VVP_DIR)/ctrl_tb.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' $(VVP_DIR)/ctrl_tb.log

# sign-off
signoff: rtl layout
	signoff run signoff/quaddiv.toml
	signoff run signoff/ilcm.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build

# model bench and its runs
MODEL_WORKERS ?= 2
.PHONY: model plants review-model crossings-model
model:
	$(PYTHON) benches/model_runs.py bench --corner $(CORNER) --workers $(MODEL_WORKERS)
plants:
	$(PYTHON) benches/model_runs.py plants --workers $(MODEL_WORKERS)
review-model:
	$(PYTHON) benches/model_runs.py review
crossings-model:
	$(PYTHON) benches/model_runs.py crossings --workers $(MODEL_WORKERS)

# phase noise by source from the last model bench run at CORNER, which the next
# signoff sim of the model bench removes; PN_PARAMS names another fitted set
PN_PARAMS ?=
.PHONY: phase-noise
phase-noise:
	$(PYTHON) benches/phase_noise_plot.py --corner $(CORNER) $(if $(PN_PARAMS),--params $(PN_PARAMS))

# injection and spur benches
INJECT_JOBS ?= 2
INJECT_CROSSINGS := slow_cold fast_hot_low ss_passive_bcs ff_passive_wcs
.PHONY: spur r19-inject crossings-inject
spur:
	$(PYTHON) benches/spur_bench.py --corner $(CORNER)
r19-inject:
	$(PYTHON) benches/r7_injector.py --corner tt --codes 0 --run $(RUNS)/r7_injector/tt_step5
	$(PYTHON) benches/r7_injector.py --corner tt --codes 0 --max-step 2.5e-12 --run $(RUNS)/r7_injector/tt_step2p5
crossings-inject:
	for corner in $(INJECT_CROSSINGS); do \
	  echo "# $$corner"; \
	  $(PYTHON) benches/r7_injector.py --corner $$corner --codes 0 --run $(RUNS)/r7_injector/$$corner \
	    || echo "# $$corner failed"; \
	done

# oscillator bench and its sweeps
OSC_WORKERS ?= 4
.PHONY: osc osc-corners crossings-osc vco-live vco-enable vco-lsb r1-mismatch
osc:
	$(PYTHON) benches/osc_bench.py --corner $(CORNER) --jobs $(OSC_WORKERS)
osc-corners:
	for corner in tt slow fast; do $(PYTHON) benches/osc_bench.py --corner $$corner --jobs $(OSC_WORKERS) || exit 1; done
crossings-osc:
	for corner in slow_cold fast_hot_low ss_passive_bcs ff_passive_wcs; do \
	    $(PYTHON) benches/osc_bench.py --corner $$corner --jobs $(OSC_WORKERS) || exit 1; done
vco-live:
	$(PYTHON) benches/vco_tune.py --corner $(CORNER) --mode live
vco-enable:
	$(PYTHON) benches/vco_tune.py --corner $(CORNER) --mode enable
vco-lsb:
	$(PYTHON) benches/vco_tune.py --corner $(CORNER) --mode lsb
r1-mismatch:
	$(PYTHON) benches/vco_tune.py --corner $(CORNER) --mode r1 --seeds 1,2,3

# tuning curves of every band over the rdac's range, on the extracted quaddiv
TUNING_CORNERS ?= tt slow fast
TUNING_JOBS    ?= 3
.PHONY: tuning-curves tuning-plot
tuning-curves: layout
	signoff extract signoff/quaddiv.toml quaddiv
	for corner in $(TUNING_CORNERS); do \
	    $(PYTHON) benches/tuning_curves.py run --corner $$corner --jobs $(TUNING_JOBS) || exit 1; done
tuning-plot:
	$(PYTHON) benches/tuning_curves.py plot $(TUNING_CORNERS:%=build/tuning/tuning_%.csv) --output doc/tuning_curves.png

# bias and rdac at the crossings of the ranges, each corner's failure reported
SUPPORT_CROSSINGS := slow_cold fast_hot_low ss_passive_bcs ff_passive_wcs
.PHONY: wake standby crossings-support
crossings-support:
	status=0; for corner in $(SUPPORT_CROSSINGS); do \
	    $(PYTHON) benches/bias_restart.py --corner $$corner || { echo "bias_restart: $$corner failed"; status=1; }; \
	    $(PYTHON) benches/rdac_steps.py --corner $$corner --skip-step || { echo "rdac_steps: $$corner failed"; status=1; }; \
	done; exit $$status

#------------------------------------------------------------------------------
# Crossings of every block
#------------------------------------------------------------------------------
.PHONY: crossings
crossings: crossings-osc crossings-divider crossings-dtc crossings-inject crossings-support crossings-model crossings-loop
