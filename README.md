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

RESULTS_TABLE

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
