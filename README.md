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
rdac, dtc and bbpd.

## 1 Results

Every figure below comes from the schematic with the kit's models, junction areas and estimated wire loads, or from
the model fitted to schematic block runs where the run says so. No layout has been extracted yet. Each table names
its run, and doc/notes/ holds the runs in full. signoff/pending lists every row of the specification that is not
met or not built yet, with its reason.

### 1.1 Sign-off rows

The rows of the specification are listed below with their figures at the three corners (tt 1.2 V 27 °C, slow ss
1.14 V 105 °C, fast ff 1.26 V −40 °C). Each comes from `signoff run signoff/ilcm.toml` in this issue's CI run on
a clean clone, unless the run column says otherwise.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| range_low | at most 3.90 GHz | 3.577 | 3.381 | 3.729 | osc bench in CI |
| range_high | at least 4.10 GHz | 4.464 | 4.375 | 4.528 | osc bench in CI |
| band_overlap | at least 10 % | 167 | 228 | 139 | osc bench in CI |
| phase_balance | at most 5 % | 0.22 | 2.21 | 2.07 | osc bench in CI |
| startup_condition | at most 25 % | 4.7 | 4.2 | 15.0 | osc bench in CI |
| startup_margin | at least 2 | 7.21 | 2.27 | 18.5 | osc bench in CI |
| quad_error (30 samples, 3 sigma) | at most 2.5° | 7.64, missed |  |  | quad bench in CI, 30 fixed-seed samples at tt |
| quad_error_corners | at most 2.5° | 0.013 | 0.021 | 0.004 | quad bench in CI |
| duty_low, duty_high (30 samples, 3 sigma) | 48 to 52 % | 48.36, 51.16 |  |  | quad bench in CI, 30 fixed-seed samples at tt |
| duty_low_corners, duty_high_corners | 48 to 52 % | 49.86, 49.86 | 51.05, 51.06 | 49.16, 49.16 | quad bench in CI |
| ref_spur | at most −40 dBc | −52.31 | −53.12 | −53.20 | spur bench in CI at slow; tt and fast timed out in CI, tt comes from signoff sim on the merged cells and fast from signoff sim on the injection branch's cells |
| jitter (model) | at most 1.5 ps | 1.12 | 3.81, missed | 0.77 | model bench in CI, model fitted to schematic block runs |
| relock (model) | at most 200 ns | 2576, missed | 950, missed | 167 | model bench in CI |
| lock_tt, lock (settling runs) | at most 5 ps | 0.154 | 0.260 | 0.115 | loop bench by hand (signoff sim) on the cells before the oscillator's last changes; timed out in both CI runs |
| ftl_sign (settling runs) | 1 | 1 | 0, missed | 1 | the same hand runs |
| lock_transistor_count (transistor run) | 0 slips | 0 | 0 | 0 | the same hand runs |
| lock_transistor_correction (transistor run) | at most 50 % | 21.4 | 330.8, missed | 10.2 | the same hand runs |
| power (transistor run) | at most 20 mW at tt | 14.32 | 12.01 | 17.30 | the same hand runs |
| model_agreement (transistor run) | at most 20 % | 21.4, missed | 330.9, missed | 12.3 | the same hand runs |
| logic_bench (failures) | 0 | 0 |  |  | logic bench in CI, cocotb around the three fitted plant sets |
| logic_reset (unknown bits) | 0 | 0 of 7080 |  |  | logic bench in CI |
| route, slack_slow, slack_fast | 0, ≥ 0 ns | not built |  |  | the logic's flow comes with the next issue |
| standby_power (stretch) | at most 50 µW | 291.0 | 257.8 | 353.4 | standby bench in CI |

### 1.2 Loop bench runs

The loop bench runs in the two-run form at each corner. Its settling runs hold a behavioural phase-domain tank and
dividers, fitted at that corner to the same script's block runs, with every other block as transistors and the logic
in d_cosim, preset to +2 MHz and to −2 MHz. Its transistor run holds every block as transistors, starts in lock,
steps the reference 20 ps late at edge 7 and runs ten reference cycles after it. The figures below name their run.

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| lock_err_ps, +2 MHz / −2 MHz preset | 0.154 / 0.126 | 0.174 / 0.260 | 0.115 / 0.084 | settling runs (behavioural tank and dividers) |
| ftl_sign, decisions in each run | 1, two | 0, the −2 MHz run's first decision followed the misplaced DTC | 1, two | settling runs |
| cycle_slips, step_left_pct | 0, 21.4 % | 0, 330.8 % | 0, 10.2 % | transistor run |
| power_mw | 14.32 | 12.01 | 17.30 | transistor run |
| model_agree_pct | 21.4 | 330.9 | 12.3 | transistor run against the model's step response |
| band, DAC code, offset at the code | 7, 496, −0.09 MHz | 4, 562, −0.09 MHz | 10, 630, −0.01 MHz | tuning runs |
| fitted β, lock range | 0.63, −7.94 to +11.55 MHz | 0.39, −2.56 to +9.05 MHz | 0.69, −8.59 to +14.95 MHz | model fit at width code 0 |
| wall time, total CPU | 22 min 46 s, 2377 s | 14 min 34 s, 1676 s | 23 min 13 s, 2530 s | whole bench on three workers, by hand |
| wall time in CI | timed out at 30 min | timed out at 30 min | timed out at 30 min | signoff run in CI, beside the other benches |
| merged cells at tt: lock_err_ps (+2 / −2 MHz), ftl_sign, slips, step_left_pct, power_mw, model_agree_pct | 0.116 / 0.137, 1, 0, 45.8 %, 15.68 mW, 46.4 % | | | signoff sim at tt on the merged cells, idle machine, 26 min 24 s of wall and 2819 s of CPU |
| final bench: lock_err_ps (+2 / −2 MHz), ftl_sign, slips, step_left_pct, power_mw, model_agree_pct | 0.105 / 0.172, 1, 0, 45.8 %, 15.68 mW, 45.9 % | 0.354 / 15.13, 0, 0, 24.7 %, 12.37 mW, 29.3 % | not rerun | signoff sim of the final bench, tt beside slow: 28 min 48 s and 2878 s of CPU at tt, 20 min 38 s and 2249 s at slow |

These hand runs (`signoff sim signoff/ilcm.toml loop --corner C`) were made on the cells before the oscillator's last
changes (the band units' plate hold, the wider A-cell and gblc's share from vref), while other runs kept six to seven
of the machine's eight cores busy. In CI the loop bench shared the machine with the model and spur benches at every
corner and timed out at all three corners. On the merged cells the bench was run again by hand at tt alone (last
line of the table). The
transistor run alone takes 1000 to 1130 s of CPU. At tt and fast its error kept creeping after the step by 0.15 to
0.4 ps a cycle with the oscillator's start-up tail, which sets step_left_pct and model_agree_pct there. At slow the
tank settled at another landing phase after the step (doc/notes/loop.md).

The loop bench was changed again after these runs. One tuning run at the code of zero offset now pins the fitted
law, in place of six that placed a local cubic, and the settling presets are placed again once the fit is whole. The
bench timed out at every corner in the second CI run as well (5156 s in all, exit 0, SIGNOFF OPEN). Run by hand
afterwards with only the slow run beside it, it finished at tt in 28 min 48 s (last line of the table). At slow the
−2 MHz preset lies outside the lock range (−1.26 to +8.85 MHz at β 0.20), so that settling run cannot lock (R13). Its transistor
run sets the time: ngspice holds its step near 1.9 ps wherever the deck has an adc_bridge, against a median of 3.6 ps
without one, and in CI it ran 2.6 times slower than on an idle core (doc/notes/loop.md section 3).

The lock transient below is from an earlier hand run of the loop bench at tt, with the model's tuning tolerance
relaxed, as its caption says. `make` runs the loop bench at tt and writes it again.

![Loop bench at tt](doc/lock_transient.png)

### 1.3 Block figures

The figures below come from each block's own bench on the cells named in its note.

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| band edges over 16 bands (GHz) | 3.577 to 4.464 | 3.381 to 4.375 | 3.729 to 4.528 | osc bench, final cells (doc/notes/vco.md 6.1) |
| A-cell corner, lag | 5.41 GHz, 37.0° | 5.03 GHz, 39.4° | 5.91 GHz, 34.4° | osc bench |
| supply pushing at fixed codes (at most 20 MHz/V) | 243 MHz/V | 403 MHz/V | 191 MHz/V | osc bench, open (R16) |
| temperature drift at fixed codes | −41.6 ppm/°C | −103.7 ppm/°C | +3.3 ppm/°C | osc bench |
| varactor span against band step plus twice the drift | 3.26 / 2.46 % | 4.75 / 4.43 % | 2.65 / 1.21 % | osc bench |
| gblc power (3.0 mW allotted) | 6.07 mW | 4.07 mW | 9.44 mW | osc bench |
| injection lock range at width code 0, β | −7.47 to +10.69 MHz, 1.01 | −0.62 to +11.38 MHz, 0.21 | −8.51 to +15.26 MHz, 0.65 | inject bench (signoff sim), open (R13) |
| FTL null share of the lock range (0.25 to 0.75) | 0.16 | 0.05 | 0.24 | inject bench |
| model: β and lock range at zero offset | 0.492, −3.21 to +12.80 MHz | 0.199, −1.26 to +8.85 MHz | 0.646, −8.76 to +12.03 MHz | model bench fit in CI (14-pulse sweep) |
| model: jitter lines, reference / pulsegen / oscillator / dividers / FTL | 0.223 / 0.018 / 1.060 / 0.055 / 0.292 ps | 0.132 / 0.017 / 3.807 / 0.073 / 0.036 ps | 0.268 / 0.018 / 0.691 / 0.042 / 0.192 ps | model bench in CI |
| model: relock lines, bias / vtune / start-up / injection settling | 87.7 / 0 / 0 / 2488 ns | 45.6 / 0 / 0 / 904 ns | 111.2 / 0 / 0 / 56 ns | model bench in CI |
| DTC fine step, range | 0.875 ps, 818 ps | 0.897 ps, 874 ps | 0.811 ps, 748 ps | dtc bench (doc/notes/timing.md) |
| DTC code change while the edge is inside (R8) | one edge, 0.024 ps | one edge, 0.103 ps | one edge, 0.005 ps | benches/r8_dtc_update.py |
| detector offset | 16.8 ps | 21.9 ps | 13.8 ps | benches/bbpd_offset.py |
| reference spur at the lane clock | −60.92 dBc | −54.45 dBc | −53.20 dBc | spur bench (signoff sim, injection branch cells) |
| vtune hold over 8 µs of standby | 0.088 mV | −0.018 mV | 0.174 mV | benches/wake.py (doc/notes/support.md 3.5) |
| rdac major carry, peak and area | 0.89 mV, −227 mV ns | 1.01 mV, −265 mV ns | 1.43 mV, 203 mV ns | benches/rdac_steps.py |
| logic: unit testbench, reset unknowns, synthesis | 623 checks passed, 0 of 7080 bits, no latch | | | make rtl-test, make reset-test, make synth |

The injector bench at tt was run once at half the loop's maximum step (design review R19): the injection-off
frequency moved by +2.45 MHz, the lock edges by −0.01 and −0.07 MHz and β by −0.015, so every run takes its
frequency and lock edges from runs with the loop's own step.

### 1.4 Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy, and its row must fail under it. The
results of this issue's CI run are listed below.

| fault | row | result in CI |
|---|---|---|
| align_edge_inverted | logic_bench | caught |
| dtc_retime_reset_lost | logic_reset | caught |
| quaddiv_qp_load | quad_error_corners | caught |
| pulsegen_wide_pulse | ref_spur | cannot show, because the row timed out at tt and fast without it |
| injpair_narrow_switch | jitter | cannot show, because the row is missed at slow without it |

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
| Python 3 with numpy, scipy, matplotlib, pytest, cocotb | bench scripts, the model, measurements and tests |
| IHP SG13G2 PDK under $PDK_ROOT | device models and standard-cell netlists |

## 3 Use

Two commands serve on a fresh machine with the tools above:

```
make          # compiles the logic and runs the loop bench at tt, writing doc/lock_transient.png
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
| signoff/ | ilcm.toml, the locked limits copies and the pending list |
| tests/ | measurement and model tests, own cases (the generated plant sets), and deliberate-bug patches |
| doc/ | design_review.rst, the block notes in doc/notes/, the lock transient and the phase noise by source |
