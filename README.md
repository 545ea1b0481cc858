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
         └──────── ilcm_ctrl (SystemVerilog on ref): align loop, skip LFSR, FTL, slip, presets
bias (beta multiplier) feeds gblc, both quaddivs and the five cml2cmos buffers
```

## 1 Results

Every figure below comes from the schematic with the kit's models, junction areas and estimated wire loads, and
names the run that made it. No layout has been extracted, and no run contains device noise, so no random-jitter
figure is given. signoff/pending lists every row of the specification that is not met or not built yet. The block
figures come from each block's own bench on the cells as they stood during that block's design. The tank's
centre-tap bias and the rdac's output network changed afterwards (doc/notes/loop.md), and those benches have not been
rerun since, except the R2 and R8 DTC benches, which ran on the final cells.

| figure | value | run |
|---|---|---|
| loop: phase error, peak-to-peak over the last ten reference cycles (lock_tt, at most 5 ps) | 5.20 ps, over the 5 ps limit (listed in signoff/pending) | loop bench at tt, hand run of the same script as `make` |
| loop: FTL decisions and accumulator against the +2 MHz preset (ftl_sign) | 1, from two FTL decisions that both lowered the accumulator | loop bench at tt |
| loop: power of the IP with four 60 fF lanes (at most 20 mW) | 11.58 mW | loop bench at tt |
| loop: CPU time and steps of the 40-cycle transistor run | 2916 s and 96466 steps; the block runs before it take 19 min more | loop bench at tt, one thread |
| loop: band, DAC code and free-running frequency found by the block runs | band 8, DAC 386 (vtune 0.2233 V), 4.00209 GHz with injection off | loop bench at tt |
| loop: slow and fast corners | slow stops in its first tuning run, where the oscillator does not start within 30 ns; fast gives lock_err_ps 2.81 ps, ftl_sign 1 and 4718 s of CPU (155673 steps) for its loop run | loop bench at slow and fast (hand runs) |
| oscillator bands at vtune 0.25 V | 4.431 GHz (band 0) to 3.645 GHz (band 15), steps 1.29 to 1.33 % | benches/vco_tune.py at tt |
| oscillator drift at fixed codes, −40 to 105 °C | −214 ppm/°C | benches/vco_tune.py --drift |
| common-mode to differential amplitude, tank phase (R1) | 0.96 %, 179.45° | benches/r1_modes.sp at tt, nominal sample |
| injection lock range at wcode 1 | −0.13 to +4.27 MHz (β 0.17) | benches/r7_injector.py at tt |
| pulse widths, wcode 00 to 11 | 66.6 to 81.4 ps | benches/pulsegen_width.sp at tt |
| DTC fine step, range (R2) | 0.932 ps, 749.9 ps | benches/r2_dtc_step.py at tt |
| DTC code change while the edge is inside (R8) | one refd edge, within 0.545 ps | benches/r8_dtc_update.py at tt |
| detector offset (refd to div) | 21.1 ps | benches/bbpd_offset.py at tt |
| lane duty cycle, quadrature error, no mismatch | 49.88 %, below 0.01° | benches/div_chain.sp at tt |
| tspc16 reset and slip (R9) | div low in reset, one ck cycle to the first div edge, one cycle per slip | benches/r9_tspc_reset.sp at tt, slow, fast |
| bias restart, output | 19.3 ns, 50.2 µA | benches/bias_restart.py at tt |
| rdac ends | 0.053 to 0.503 V | rdac operating points at tt |

The phase error of the loop run at tt, and the DTC code that the align loop drives, are shown below. The run starts
from the operating point, the reference is 20 ps late from edge 3 on, and pulses are skipped at edges 15 and 29
(doc/notes/loop.md). Each skip moves the error by about 5 ps, and its recovery at a β near 0.15 is still under way in
the last ten cycles, which is why lock_err_ps lands at 5.20 ps.

![Loop run at tt](doc/lock_transient.png)

## 2 Tools

The project needs the tools below on the PATH. The sign-off command `signoff` judges every bench against the
specification's limits, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failure
is listed in signoff/pending.

| tool | use |
|---|---|
| signoff | sign-off of every configuration in signoff/ |
| ngspice 45 | every circuit bench, with the kit's PSP models and d_cosim |
| Icarus Verilog | the control logic in d_cosim and its testbench |
| Python 3 with numpy, scipy, matplotlib, pytest | bench scripts, measurements and tests |
| IHP SG13G2 PDK under $PDK_ROOT | device models and standard-cell netlists |

## 3 Use

Two commands serve on a fresh machine with the tools above:

```
make          # compiles the logic and runs the loop at tt, writing doc/lock_transient.png
make test     # measurement tests and the logic's testbench
```

`.ci/run` installs what it uses, builds everything, runs `make test`, then `signoff run` on each configuration in
signoff/, and prints signoff/pending. The block benches of the design review run as `make r1`, `make r2`, `make r7`,
`make r8` and `make r9` (CORNER=tt by default), and `make tables` rebuilds the sizing tables.

## 4 Files

The folders follow the design's views.

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, leaves and the parents coil, vco, div32 and ilcm |
| benches/ | block decks, the loop bench script and its measurements |
| rtl/, tb/ | ilcm_ctrl and its Icarus testbench |
| tables/ | gm/ID and FO4 tables made from the kit by tables/make_tables.py |
| signoff/ | ilcm.toml, the locked limits copy and the pending list |
| tests/ | measurement tests, own cases, outside fixtures and deliberate-bug patches |
| doc/ | datasheet notes, design notes and design_review.rst |
