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

@RESULTS@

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
| doc/ | design_review.rst, the block notes in doc/notes/ and the lock transient |
