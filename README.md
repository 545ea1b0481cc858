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

Every figure below comes from the schematic with the kit's models, junction areas and estimated wire loads, or from
the model fitted to schematic block runs where the run says so, except where a run names the extracted quaddiv
(section 1.5). Each table names its run, and doc/notes/ holds the runs in full. signoff/pending lists every row of the specification that is not
met or not built yet, with its reason.

### 1.1 Sign-off rows

The rows of the specification and the project's own rows are listed below with their figures at the three corners
(tt 1.2 V 27 °C, slow ss 1.14 V 105 °C, fast ff 1.26 V −40 °C). Every figure comes from `signoff run
signoff/ilcm.toml` in the clean-clone CI run of 2026-12-23 on commit 957596d (empty HOME), whose benches simulate the
extracted quaddiv, unless the run column says otherwise. The schematic's figure from the earlier CI run of the same
day (commit e27d138, 4600 s of wall, SIGNOFF OPEN) stands in parentheses where the extracted divider moved it.

Two items of that run gave no figure and were repaired after it, on the runs named in the table. At slow the model
and loop benches stopped in the injector sweep, whose 14 landing phases left a gap of 52° against the 45° allowed,
and the sweep now has 18 pulses. At fast and at ss, 1.14 V, −40 °C the quad bench stopped on its own amplitude check
(tank peak 1651 mV against 1540 mV, and 923 mV against 870 mV), because its drive ratios had been fitted to the
schematic's input load, and they are now fitted to the extracted divider's.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| range_low | at most 3.90 GHz | 3.543 (3.582) | 3.375 (3.396) | 3.693 (3.735) | osc bench in CI |
| range_high | at least 4.10 GHz | 4.389 (4.470) | 4.315 (4.389) | 4.459 (4.536) | osc bench in CI |
| band_overlap | at least 10 % | 163.3 | 224.4 | 135.6 | osc bench in CI |
| phase_balance | at most 5 % | 0.37 | 2.20 | 1.45 | osc bench in CI |
| startup_condition | at most 25 % | 6.32 | 3.11 | 6.06 | osc bench in CI |
| startup_margin | at least 2 | 7.22 | 2.27 | 20.8 | osc bench in CI |
| quad_error (30 samples, 3σ) | at most 2.5° | 5.87, missed (6.35) | | | quad bench in CI, 30 fixed-seed samples at tt |
| quad_error_corners | at most 2.5° | 0.198 (0.007) | 0.211 (0.008) | 0.182 (0.002) | quad bench in CI at tt; slow and fast by hand after the drive repair |
| duty_low, duty_high (30 samples, 3σ) | 48 to 52 % | 49.47, 51.55 | | | quad bench in CI, 30 fixed-seed samples at tt |
| duty_low_corners, duty_high_corners | 48 to 52 % | 50.46, 50.47 | 51.38, 51.39 | 49.25, 49.26 | quad bench in CI at tt; slow and fast by hand after the drive repair |
| duty_low_cold, duty_high_cold (project's rows) | 48 to 52 % | | 49.04, 49.08 at −40 °C (48.74, 48.76) | | quad bench by hand at ss, 1.14 V, −40 °C after the drive repair |
| ref_spur | at most −40 dBc | −52.92 | −52.72 | −52.79 | spur bench in CI |
| ref_spur_stretch (stretch) | at most −45 dBc | −52.92 | −52.72 | −52.79 | spur bench in CI |
| jitter (model) | at most 1.5 ps | 0.230 | 0.267 | 0.247 | model bench in CI, model fitted to block runs; slow by hand with 18 pulses |
| relock (model) | at most 200 ns | 135.2 (144.0) | 63.1 (455.8, missed) | 112.7 (107.2) | model bench in CI; slow by hand with 18 pulses |
| lock_tt, lock (settling runs) | at most 5 ps | 0.091 (0.374) | 0.761 (7.30, missed) | 0.078 (0.117) | loop bench in CI, settling runs; slow by hand with 18 pulses |
| ftl_sign (settling runs) | 1 | 1 | 0, missed | 1 | loop bench in CI, settling runs; slow by hand with 18 pulses |
| lock_transistor_count (transistor run) | 0 slips | 0 | 0 | 0 | loop bench in CI, transistor run |
| lock_transistor_correction (transistor run) | at most 50 % | 22.6 (25.6) | 11.4 (18.1) | 26.8 (33.2) | loop bench in CI, transistor run |
| power (transistor run) | at most 20 mW at tt | 17.83 (17.07) | 14.04 | 22.36 | loop bench in CI, transistor run |
| model_agreement (transistor run) | at most 20 % | 23.1, missed (26.6) | 12.2 (19.0) | 27.0, missed (33.4) | loop bench in CI, transistor run against the model's step response; slow by hand with 18 pulses |
| inject_width_tt (project's row) | 35 to 70 ps at tt | 36.24 | | | inject bench in CI |
| inject_beta_tt (project's row) | at least 0.3 at tt | 0.445 | | | inject bench in CI, beta at the FTL's lock point |
| logic_bench (failures) | 0 | 0 | | | logic bench in CI, cocotb around the three fitted plant sets |
| logic_reset (unknown bits) | 0 | 0 | | | logic bench in CI |
| route, slack_slow, slack_fast | 0, ≥ 0 ns | not built | | | the logic's flow is not built yet |
| standby_power (stretch) | at most 50 µW | 286.1 | 253.4 | 349.5 | standby bench in CI |

### 1.2 Loop bench runs

The loop bench runs in the two-run form at each corner. Its settling runs hold a behavioural phase-domain tank and
dividers, fitted at that corner to the same script's block runs, with every other block as transistors and the logic
in d_cosim, preset to +2 MHz and to −2 MHz. Its transistor run holds every block as transistors, starts near lock,
steps the reference 20 ps late at edge 7 and runs ten reference cycles after it. Over those cycles the logic would
move only the DTC, whose code reaches the detector and never the tank, so the transistor run holds no logic: each of
the logic's lines sits on a kit tie cell (sg13g2_tiehi or sg13g2_tielo) at its preset, and the deck has no XSPICE
part. On the same deck at tt the first 44 ns took 29 189 steps and 519 s of CPU with the logic in d_cosim and
13 983 steps and 192 s on tie cells, and the whole transistor run 43 217 steps in this CI run against 85 456 with
d_cosim before (doc/notes/loop.md section 4.0). The figures below come from the CI run of 2026-12-23 on commit
e27d138, on the schematic. The CI run on the extracted quaddiv (section 1.1) took 1454 and 1470 s of wall at tt and
fast, and 1091 s at slow, where it stopped in the injector sweep.

| figure | tt | slow | fast |
|---|---|---|---|
| lock_err_ps, +2 MHz / −2 MHz preset | 0.119 / 0.374 | 0.191 / 7.30 | 0.062 / 0.117 |
| ftl_sign | 1 | 0, the −2 MHz preset lies outside the lock range | 1 |
| cycle_slips, step_left_pct | 0, 25.6 % | 0, 18.1 % | 0, 33.2 % |
| power_mw | 17.07 | 13.66 | 21.39 |
| model_agree_pct | 26.6, missed | 19.0 | 33.4, missed |
| transistor_preroll_change_ps (at most 1 aimed) | 0.51 | 1.54 | 0.10 |
| fitted β | 0.364 | 0.354 | 0.462 |
| transistor run, steps and CPU | 43 217, 667 s | 37 996, 547 s | 43 309, 651 s |
| whole bench, wall and CPU (bench_wall_s, bench_cpu_s) | 18 min 55 s, 2006 s | 16 min 39 s, 1746 s | 20 min 10 s, 2139 s |

The transistor run's error still moves after the step where the model's response has settled, by 0.35 ps a cycle at
tt ten edges after it in a hand run, and passes the pre-step lock point, which sets model_agree_pct (doc/notes/loop.md
section 4.0). At slow the −2 MHz preset starts outside the fitted lock range (−1.73 to +7.95 MHz), so that settling
run cannot lock (R13).

The lock transient below was written by `make` (the loop bench at tt by hand on the current cells, schematic, 851 s of
wall), whose figures equal those of the CI run at tt. The transistor run's error passes the model's step response
after edge 10.

![Loop bench at tt](doc/lock_transient.png)

### 1.3 Block figures

The figures below come from each block's own bench, run by hand on the schematic with `signoff sim` or the bench's
own command on the current cells, as the run column says. The notes in doc/notes/ give each run in full.

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| band edges over 16 bands (GHz) | 3.577 to 4.464 | 3.381 to 4.375 | 3.729 to 4.528 | osc bench on earlier cells (doc/notes/vco.md 6.1) |
| supply pushing at fixed codes (at most 20 MHz/V) | 243 MHz/V | 403 MHz/V | 191 MHz/V | osc bench on earlier cells, open (R16) |
| gblc power (3.0 mW allotted) | 6.07 mW | 4.07 mW | 9.44 mW | osc bench on earlier cells |
| injection switch's conductance integral over a width code 0 pulse | 0.301 S·ps | 0.244 S·ps | 0.367 S·ps | inject bench by hand (r7_injector.py, doc/notes/injection.md) |
| width code 0 pulse, width from the switch's turn-on | 36.2 ps | 47.6 ps | 29.0 ps | inject bench by hand |
| injection lock range at width code 0, β at the FTL's lock point | −2.01 to +10.41 MHz, 0.46 | +0.13 to +10.41 MHz, 0.28 | −5.72 to +7.14 MHz, 0.45 | inject bench by hand, open (R13, R22) |
| vref and gblc's current 50 ns after wake, against their values 2 µs after it | −0.112 mV, −0.020 % | −0.103 mV, −0.015 % | −0.112 mV, −0.023 % | bias_restart.py by hand (doc/notes/support.md 2.6) |
| bias restart after wake | 12.3 ns | 19.2 ns | 9.5 ns | bias_restart.py by hand |
| vtune's hold filter, time constant | 16.1 µs | 19.5 µs | 13.0 µs | model bench by hand (rdac wake deck, doc/notes/model.md 3.2) |
| free-running phase noise at 100 kHz, 1 MHz, 10 MHz (dBc/Hz) | −78.3, −111.9, −133.4 | −74.4, −107.0, −127.3 | −81.1, −113.9, −138.9 | model bench by hand, model fitted to schematic block runs |
| vtune's share of the free-running phase noise at 1 MHz | 0.29 | 0.06 | 0.65 | the same model runs |
| rdac major carry (511 to 512), peak on vtune and settling to half an LSB | 0.507 mV, 12.0 µs | | | rdac_steps.py by hand |
| tank band switch, time constant and band step | 0.32 ns, 48.0 MHz | 0.60 ns, 51.3 MHz | 0.19 ns, 43.9 MHz | band_switch.py by hand |
| quaddiv swing at ss, 1.14 V, −40 °C (at least 340 mV) | | 367 mV | | quad bench by hand at the cold crossing |
| lane buffer delay spread a path under mismatch (0.7 ps aimed) | about 2 ps | | | buffer_spread.py by hand (doc/notes/divider.md) |
| DTC fine step, range | 0.875 ps, 818 ps | 0.897 ps, 874 ps | 0.811 ps, 748 ps | dtc bench on earlier cells (doc/notes/timing.md) |
| detector offset | 16.8 ps | 21.9 ps | 13.8 ps | benches/bbpd_offset.py on earlier cells |
| logic: unit testbench, reset unknowns, synthesis | 646 checks passed, 0 of 7080 bits, no latch | | | make rtl-test, make reset-test, make synth |
| logic: temperature ramps −40 to 105 °C | | 12 704 cycles, band 4 throughout, no loss of lock | 161 540 cycles, band 10 throughout, no loss of lock | logic bench by hand (RTL around the model's plant sets) |

The free-running phase noise by source and the locked jitter lines are drawn in doc/phase_noise.png, made by
`make phase-noise` from the model bench's run at tt.

![Phase noise by source at tt](doc/phase_noise.png)

### 1.4 Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy, and its row must fail under it. The
results of the CI run of 2026-12-23 on commit 957596d are listed below, with the repair made after it where the
fault was not judged.

| fault | row | result in CI |
|---|---|---|
| align_edge_inverted | logic_bench | caught |
| dtc_retime_reset_lost | logic_reset | caught |
| injpair_narrow_switch | inject_beta_tt | caught (0.079 at tt in a hand run under the patch, against 0.445) |
| quaddiv_short_load (a layout patch, rebuilt by make layout) | quad_error_corners | not judged, because the row failed without it at fast on the quad bench's amplitude check; repaired with the drive ratios; 8.45° at tt by hand on a patched copy of the first drawing |
| pulsegen_wide_pulse | inject_width_tt | not judged: under the patch the inject bench's sweep left a landing gap of 48° and the bench stopped before its width figures counted; it now prints the sweep's figures as nan and keeps the pulse's own, and by hand under the patch the row inject_width_tt was missed at 206.6 ps |
| quaddiv_missing_via (signoff/quaddiv.toml) | lvs | not reached in CI, which stopped after signoff/ilcm.toml; by hand: LVS finds a load resistor's end on no port |

### 1.5 The drawn quadrature divider

layout/quaddiv.py draws the quaddiv from the kit's PCells (doc/notes/layout.md), and signoff/quaddiv.toml signs it off
as a block of its own. In `signoff run signoff/quaddiv.toml` by hand on the working tree of 2026-12-23 the kit's
KLayout deck found no error, netgen matched the extracted layout to cells/quaddiv.sp, and the divide bench, driven
through the input coupling from a tank-like source and loaded with its lane buffers, divided by two up to the
frequencies below. The run ended SIGNOFF PASS. The area is 3188 um2.

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| fmax_ghz, extracted (at least 4.6 GHz) | 6.16 | 5.16 | 6.69 | divide bench in that run |
| fmax_ghz, schematic with no wire load | 7.25 | 6.41 | 7.63 | divide bench, `signoff sim signoff/quaddiv.toml divide --schematic` by hand |

The benches of signoff/ilcm.toml take the extracted netlist in place of the schematic. The figures that it moved at
tt are given below beside the schematic's, the extracted ones from `signoff sim signoff/ilcm.toml BENCH --corner tt`
by hand on the same tree and the schematic ones from the CI run of section 1.1. The relock figure also moved with the
model bench's wake fit, which now takes the wake deck's own settled frequency (doc/notes/model.md section 4).

| figure at tt | extracted quaddiv | schematic | bench |
|---|---|---|---|
| quad_err_deg, no mismatch | 0.198 | 0.007 | quad |
| duty_min_pct, duty_max_pct, no mismatch | 50.46, 50.47 | 50.33, 50.34 | quad |
| lock_err_ps (settling runs) | 0.091 | 0.374 | loop |
| step_left_pct, power_mw, model_agree_pct (transistor run) | 22.6, 17.83, 23.1 | 25.6, 17.07, 26.6 | loop |
| bench_wall_s of the loop bench | 1182 | 900 | loop |
| rj_ps, relock_ns | 0.230, 135.2 | 0.226, 144.0 | model |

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
| signoff/ | ilcm.toml, quaddiv.toml, the locked limits copies and the pending list |
| tests/ | measurement and model tests, own cases (the generated plant sets), and deliberate-bug patches |
| doc/ | design_review.rst, the block notes in doc/notes/, the lock transient, the phase noise by source and the layout |
