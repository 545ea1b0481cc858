# ilcm

ilcm is a 2 GHz four-phase receive clock for a four-lane serial receiver on IHP SG13G2. It is an injection-locked
clock multiplier: a gain-boosted LC oscillator at 4.0 GHz is injection-locked to every rising edge of a 125 MHz
reference, a CML divide-by-two gives four phases 125 ps apart, and CML-to-CMOS buffers drive each lane's 60 fF.
A digital frequency-tracking loop (FTL) keeps the free-running frequency on 32 × f_ref, so that each pulse corrects
only a small phase error. The IP runs from 1.2 V ±5 % over −40 to 105 °C.

```
ref ─┬─► pulsegen ─ inj ─► injpair ═╗           band[14:0]     vtune ◄── rdac ◄── dac[9:0]
     │      ▲ wcode, inj_en          ║  coil ═══╬═ tank ═══════╩═ capacitor bank + varactor
     │      │                        ╚═ tank_p/n╬═ gblc (A-cells, Gm-cells on shared tails)
     │      │                                   ╠═► quaddiv ─► 4 × cml2cmos ─► clk0/90/180/270 (60 fF each)
     │      │                                   ╚═► quaddiv ─► cml2cmos ─► tspc16 ─► div, cnt
     └─► dtc ── refd ─► bbpd ◄── div
         ▲ dtc[9:0]     │ early
         └──────── ilcm_ctrl (SystemVerilog on ref): sequencer, band search, align loop, skip LFSR, FTL, lock
bias: vref (0.30 V, on in standby) for the tank's DC and the rdac; currents for gblc, both quaddivs and the buffers
```

Both quaddivs are AC-coupled to the tank with their own input bias. The front end (bias, vco, pulsegen, both
quaddivs, the lane buffers and div32 with their wire loads) is the parent cells/frontend.sp, and cells/ilcm.sp adds
rdac, dtc and bbpd. The quaddiv is drawn (layout/quaddiv.py), and every bench of signoff/ilcm.toml simulates its
extracted netlist in both copies.

## 1 Results

doc/datasheet.md is the design's datasheet. Its section 5 lists every row of the specification with its figure at
each corner, the run that made it and whether it comes from the model, the schematic or the extracted layout, with the
jitter lines by source, the block figures and the drawn divider's figures, and its section 6 holds the plots.
signoff/pending lists every row that is not met, with its reason.

In the clean-clone CI run of 2026-12-23 on commit 2a24691 (`.ci/run` with an empty HOME, 5036 s of wall on eight
cores), `signoff run signoff/ilcm.toml` ended SIGNOFF OPEN, with quad_error, ftl_sign at slow and model_agreement at
tt and fast missed and listed in signoff/pending, and `signoff run signoff/quaddiv.toml` ended SIGNOFF PASS. The
clean-clone CI run on commit c2266b8 (4750 s of wall) gave the same verdicts and the same 33 figures in its report.

### 1.1 Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy, and its row must fail under it. The
results of the clean-clone CI run of 2026-12-23 on commit 2a24691 are listed below. Every fault was caught.

| fault | row | figure under the patch in CI |
|---|---|---|
| align_edge_inverted | logic_bench | 3 failures |
| dtc_retime_reset_lost | logic_reset | 20 unknown bits |
| injpair_narrow_switch | inject_beta_tt | β 0.081 against 0.445 |
| quaddiv_short_load (a layout patch, rebuilt by make layout) | quad_error_corners | 4.95° to 9.83° over the three corners |
| pulsegen_wide_pulse | inject_width_tt | 206.6 ps |
| quaddiv_missing_via (signoff/quaddiv.toml) | lvs | port qn lacks one load resistor's end |

## 2 Tools

The project needs the tools below on the PATH. The sign-off command `signoff` judges every bench against the
specification's limits, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failure
is listed in signoff/pending.

| tool | use |
|---|---|
| signoff | sign-off of every configuration in signoff/ |
| ngspice 45 | every circuit bench, with the kit's PSP models and d_cosim |
| Icarus Verilog 13 | the control logic in d_cosim, its unit testbench and the cocotb bench |
| Yosys with read_slang | synthesis check of the logic (no latch) |
| Python 3 with numpy, scipy, matplotlib, pytest, cocotb, gdstk | bench scripts, the model, measurements, tests and the layout plot |
| $PYTHON_EXE with the klayout module and gdstk | layout/quaddiv.py, which draws the kit's PCells (defaults to python3) |
| KLayout, Magic and Netgen | the kit's DRC deck, extraction and LVS, which signoff runs on the drawn quaddiv |
| OpenROAD flow scripts ($FLOW_HOME) with OpenROAD | the logic's flow, routed and timed at slow and fast (flow/) |
| IHP SG13G2 PDK under $PDK_ROOT | device models and standard-cell netlists |

## 3 Use

Two commands serve on a fresh machine with the tools above:

```
make          # compiles the logic, draws the quaddiv and runs the loop bench at tt, writing doc/lock_transient.png
make test     # measurement and model tests, the logic's unit testbench and its reset test
```

`.ci/run` installs what it uses, builds everything, runs `make test`, then `signoff run` on each configuration in
signoff/, and prints signoff/pending. The other targets are listed below (CORNER=tt by default).

| target | runs |
|---|---|
| make loop-long | the whole 40-cycle transistor run of the loop |
| make model, make plants | the model bench at one corner, and the plant sets of the logic bench at every corner |
| make osc, make quad, make spur, make standby | the block benches of signoff/ilcm.toml by hand |
| make logic, make synth | the logic bench (cocotb around the model, and the reset test), and Yosys's latch check |
| make crossings | each block's shortest bench at the crossings of the ranges |
| make r1, r2, r7, r8, r9 | the design review's block benches |
| make layout, make layout-plot | build/layout/quaddiv.gds, and doc/layout_quaddiv.png from it |
| make flow | the logic through the OpenROAD flow, with its slack at slow and fast and its power (NUM_CORES=2) |
| make tuning-curves, make tuning-plot | every band's frequency over the rdac's range at tt, slow and fast, and doc/tuning_curves.png from them |
| make tables | the gm/ID and FO4 sizing tables |
| make phase-noise | doc/phase_noise.png from the last model bench run at CORNER |

## 4 Files

The folders follow the design's views.

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, leaves and the parents coil, vco, div32, frontend and ilcm |
| benches/ | block decks, the loop and model bench script and its measurements |
| model/ | the sampled z-domain model of the loop, its laws, fits and noise |
| rtl/, tb/ | ilcm_ctrl with its register block and watchdog, its unit testbench and its cocotb bench |
| tables/ | gm/ID and FO4 tables made from the kit by tables/make_tables.py |
| layout/ | the quaddiv's layout script and the script that plots a GDS |
| flow/ | the OpenROAD flow configuration of ilcm_ctrl, its constraints and the script that runs and times it |
| signoff/ | ilcm.toml, quaddiv.toml, the locked limits copies and the pending list |
| tests/ | measurement and model tests, own cases (the generated plant sets), and deliberate-bug patches |
| doc/ | the datasheet, design_review.rst, the block notes in doc/notes/ and the plots (tuning curves, lock transient, phase noise by source, layout) |
