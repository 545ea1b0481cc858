# Oscillator design notes (vco)

## 1 Design

The parent vco holds four cells: the gain-boosted core gblc, the tank (band bank, varactor pair and centre-tap
bias), the coil model and the injection pair injpair. The two quaddiv copies are not part of vco. The lead's top
connects them to tank_p and tank_n, and every bench below instantiates both of them with their outputs loaded.

### 1.1 coil

The coil is a pi model of two coupled halves of 1.0 nH with k = 0.6, so the differential inductance is 3.2 nH
and the common mode sees only 0.4 nH per node. Each half has a series resistor of 3.35 ohm with aluminium's
temperature coefficient (tc1 = 3.9e-3) and a shunt 20 fF and 8 kohm to the centre tap. The differential Q is
11 at 4 GHz and 27 C. Because the shunt elements go to ct, the model needs no ground pin.

### 1.2 tank

Fifteen band units are switched in by a thermometer code. A unit is two cap_cmim plates (25 to 34 fF, growing
with the band index) with an NMOS switch between them (124 ohm, unit Q near 25) and a small pull-down that holds
the closed unit at vss. The graded units keep every band step near the same ratio. A fixed 35 fF cap_cmim across the tank trims the top
band. The varactor pair is sg13_lv_nmos with rfmode = 1 (W 50 um, L 0.25 um, 25 fingers), gate on the tank and
source and drain on vtune, so that a higher vtune gives less capacitance and a higher frequency. Two 5 kohm rppd
resistors set ct to vdd/2 (120 uA, drawn in standby too because the tank has no en pin), and a 2 pF cap_cmim holds
ct, so the common mode sees the coil's small inductance instead of a floating node. The divider was 100 kohm at
first, which gave the common mode a time constant near 250 ns, and the loop run drifted out of lock (doc/notes/loop.md).
The figures of section 3 were run with the 100 kohm divider.

### 1.3 gblc

Each half follows "A 167 uW 915 MHz Gain-Boosted LC VCO", section II.A (Fig. 5). The tank node drives the A-cell
through Cc (0.3 pF). The A-cell is an inverter (25 um NMOS, 38 um PMOS) self-biased by a 5 kohm R_F near 0.6 V.
Its output drives the Gm-cell gates through coupling caps, and the Gm-cell output (gmo) is coupled to the tank
through C2 (0.4 pF). The drain capacitance of the Gm devices plays the role of C1. A 0.9 kohm rppd between the two
A-cell outputs is the A-cell load and sets its corner frequency. Because it carries no DC current and loads only the
differential mode, it has no counterpart in the single-ended paper design.

The two Gm-cells share one NMOS tail (26 times the ibias diode, 1.05 mA at its 0.18 V) and one PMOS tail, and no
capacitor sits on either shared source node. The NMOS Gm gates are AC-coupled and biased at vbn (a 50 uA diode
near 0.8 V), and the PMOS Gm gates are AC-coupled and biased at vcm. This is a change from the paper, where the
Gm-cell is DC-coupled to the A-cell. With DC coupling and both tails, each tail kept under 0.1 V and ran in
triode, which defeated the common-mode rejection (section 5). vcm is the rppd average of the two Gm outputs. It
drives xm5, a PMOS beside the fixed PMOS tail, which holds the Gm output common mode near 0.34 V (section II.B of
the paper). A 1.3 pF capacitor from vcm to vdd makes that loop's pole dominant.

en = 0 pulls the PMOS mirror gate and vcm to vdd and opens the A-cells' NMOS footer, so the core draws only
leakage. The NMOS tails stay on the ibias pin and find no current path from vdd.

### 1.4 injpair

Two equal 12 um NMOS switches lie across the tank, one with its drain on tank_p and one with its drain on tank_n,
so both nodes see the same load. Their gates take inj from pulsegen. The switch conducts only while inj is above
about 1.0 V. With the source at the tank's 0.6 V common mode, the body effect raises the threshold near 0.5 V, so
the on-time is shorter than the pulse and the strength is set mostly by the driver's swing (section 5).

## 2 Ports

The vco pins follow the block contract. The table below lists them in order.

| pin | direction | function |
|---|---|---|
| tank_p, tank_n | inout | tank, DC near 0.6 V, to both quaddiv clock inputs |
| band0 .. band14 | in | thermometer code, a 1 switches a unit in (lower frequency) |
| vtune | in | varactor control from rdac, higher is faster |
| inj | in | injection pulse from pulsegen |
| ibias | in | 50 uA sourced by bias into the core's diode |
| en | in | 1 active, 0 standby |
| vdd, vss | supply | 1.2 V, ground |

## 3 Results at tt

Every figure in the table below comes from the schematic at tt (1.2 V, 27 C), with both quaddiv copies on the tank
and each quaddiv output loaded with 20 fF as an estimate of the cml2cmos input. The last column names the bench and
the run, each made with one ngspice thread in a scratch folder of its own (not kept).

| figure | value | bench (run folder) |
|---|---|---|
| band 0 and band 15 at vtune 0.25 V | 4.431 GHz, 3.645 GHz | vco_tune.py (tune7) |
| band step | 1.29 to 1.33 % | vco_tune.py (tune7) |
| reach: band 0 at vtune 0.8 V, band 15 at vtune 0 V | 4.539 GHz, 3.517 GHz | vco_tune.py (tune7), band 7 sweep ratio applied |
| varactor span in band 7, vtune 0 to 0.5 V | 6.0 % (3.900 to 4.134 GHz) | vco_tune.py (tune7) |
| drift at fixed codes (band 7, vtune 0.25 V), -40 to 105 C | -214 ppm/C, 3.1 % | vco_tune.py --drift (drift) |
| the same with the varactor at minimum (vtune 0.8 V) | -150 ppm/C, 2.2 % | vco_tune.py --drift --vtune 0.8 (drift08) |
| differential amplitude, band 7 | 0.394 V peak (about 0.2 V a node) | vco_tune.py (tune7) |
| supply current of vco, with the 50 uA bias feed | 2.46 mA (gblc about 2.41 mA, 2.9 mW) | vco_tune.py (tune7) |
| small-signal start-up margin (core conductance over tank loss) | 2.16 at 3.88 GHz | vco_tune.py (tune7) |
| A-cell gain, f_c, phase lag at f_osc | 2.9, 4.74 GHz (1.18 f_osc), 48.7 deg | vco_tune.py (tune7) |
| common-mode loop gain at the common-mode resonance (8.0 GHz) | -0.01 | vco_tune.py (tune7) |
| cm_to_diff_pct at 300 ns | 0.96 | r1_modes.sp (r1c) |
| tank_phase_deg | 179.45 | r1_modes.sp (r1c) |
| start-up, 1 mV kick to half amplitude | 37.6 ns | r1_modes.sp (r1c) |

Every run in the table used the final cells. R1 is one nominal sample without mismatch.

The injector was measured with the pulsegen cell as of this run, with 12 um switches, at band 7 and vtune 0.25 V.
The reference runs 19 MHz slow, so that successive pulses land across the whole cycle, and the phase step of each
pulse is read from the crossings before and after it (`python3 benches/r7_injector.py --check 3 -2`, run r7e).
The lock range is the span of free-running offsets for which a stable lock point exists. β and the lock phase are
given at the middle of that span. The lock phase is the pulse start (inj at 0.6 V) after the last rising
differential crossing, within the 180 degree period of the curve.

| wcode | lock range (MHz) | middle (MHz) | β at middle | lock phase (deg) | amplitude dip (%) |
|---|---|---|---|---|---|
| 0 | -0.12 to +2.99 | +1.43 | 0.16 | 166 | 0.7 |
| 1 | -0.13 to +4.27 | +2.07 | 0.17 | 159 | 0.6 |
| 2 | -0.02 to +5.31 | +2.64 | 0.25 | 155 | 1.1 |
| 3 | -0.08 to +5.94 | +2.93 | 0.28 | 149 | 1.2 |

At wcode 2 and zero offset, β is only 0.02, because the lock point sits at the top of the curve. Two locking runs
at wcode 2 with the offset set through vtune check the range. The offset is measured from 25 to 40 ns, before the
reference starts. At +0.47 MHz (vtune 0.1943 V) the phase settles, moving 0.6 ps a cycle at the end of the run,
with the differential rising crossing 17.8 ps after the reference edge. At -4.96 MHz (vtune 0.1870 V) it does not
settle. An earlier run of the same bench with the 20 kohm divider (r7d) gave the same curves within 0.4 MHz and
measured +2.58 MHz at vtune 0.1943 V, which shows that the offset read in the first 40 ns is only good to a few
MHz while the tank's common mode settles.

With a bench pulse of 30 ps edges behind 10 ohm instead of pulsegen (runs r7i_24 and r7i_64, a scratch variant of
the bench on earlier cells with the 30 fF divider load estimate), 24 um switches gave -1.1 to +10.1 MHz (β 0.23)
and 64 um switches gave -2.3 to +19.1 MHz (β 0.46).

## 4 Band and vtune table

The frequencies below come from `python3 benches/vco_tune.py --corner tt` (40 ns transient, the last 10 ns
measured, 5 ps steps). Every band is at vtune = 0.25 V, the middle of the varactor's live range. amp is the
differential peak amplitude, and idd includes the 50 uA bias feed of the bench.

| band | f (GHz) | amp (V) | idd (mA) |
|---|---|---|---|
| 0 | 4.4312 | 0.384 | 2.467 |
| 1 | 4.3729 | 0.386 | 2.468 |
| 2 | 4.3153 | 0.388 | 2.468 |
| 3 | 4.2588 | 0.390 | 2.467 |
| 4 | 4.2033 | 0.392 | 2.467 |
| 5 | 4.1484 | 0.393 | 2.466 |
| 6 | 4.0945 | 0.393 | 2.466 |
| 7 | 4.0415 | 0.394 | 2.464 |
| 8 | 3.9891 | 0.394 | 2.463 |
| 9 | 3.9377 | 0.394 | 2.461 |
| 10 | 3.8872 | 0.394 | 2.459 |
| 11 | 3.8374 | 0.393 | 2.457 |
| 12 | 3.7884 | 0.392 | 2.454 |
| 13 | 3.7399 | 0.391 | 2.451 |
| 14 | 3.6922 | 0.389 | 2.447 |
| 15 | 3.6450 | 0.388 | 2.444 |

The vtune sweep in band 7 is given in the next table.

| vtune (V) | f (GHz) | amp (V) |
|---|---|---|
| -0.10 | 3.8837 | 0.365 |
| 0.00 | 3.8997 | 0.369 |
| 0.10 | 3.9365 | 0.377 |
| 0.20 | 4.0047 | 0.389 |
| 0.25 | 4.0415 | 0.394 |
| 0.30 | 4.0747 | 0.399 |
| 0.40 | 4.1203 | 0.408 |
| 0.50 | 4.1338 | 0.411 |
| 0.60 | 4.1362 | 0.412 |
| 0.70 | 4.1380 | 0.412 |
| 0.80 | 4.1399 | 0.412 |

The varactor's live range at the 0.6 V tank DC is about 0.0 to 0.5 V, with most of the change between 0.1 and
0.45 V. Above 0.5 V the varactor sits near its minimum capacitance. The rdac string ends should therefore be set
near 0.05 V and 0.5 V, rather than at the first guess of 0.15 to 0.75 V.

## 5 Failures met

1. **Common mode oscillated at 250 to 360 MHz, no differential start.** The first core had DC-coupled Gm gates and
   both shared tails, and ct was held only by a divider of two 51 kohm resistors. The tails were left with 0.09 to 0.13 V and ran in
   triode, so the common mode saw low tail impedance and the floating ct gave it a slow loop. The Gm gates were
   AC-coupled with their own bias (vbn, vcm), which gives each tail 0.2 V, and ct was decoupled by 2 pF.
2. **Negative conductance too small (-1.3 to -1.9 mS against about 1.7 mS of tank loss).** The A-cell gain at 4 GHz was
   about 1 with 50 to 66 degrees of lag, because the large Gm devices (48 um and 72 um, sized for the tail headroom)
   loaded it. Once the gates were AC-coupled, the Gm devices were shrunk to 24 um and 40 um at a higher current
   density, and the A-cell was run near 20 uA/um with a differential load resistor that sets f_c.
3. **Band code had no effect.** The gate current of a closed band switch lifted its floating unit nodes until the
   switch stopped conducting. A 0.5 um pull-down on one node of each unit, driven by the same band bit, fixed it.
4. **Bands shifted down by about 8 % once the real dividers were used.** Each quaddiv clock input presents about
   96 fF, not the 15 fF first estimated. The fixed tank capacitor was reduced and the units were rescaled.
5. **Injection too weak with larger switches.** With 24 um and 48 um switches the pulsegen driver no longer
   reaches vdd (1.09 V and 0.79 V peaks), and the correction fell below that of 12 um. The switch stays at 12 um
   until the driver is made stronger (section 6).

## 6 Open items

The items below are not met yet or were not run.

1. **Injection lock range.** At wcode 2 the range is -0.02 to +5.3 MHz, against the ±10 MHz goal. The pulse mostly
   delays the oscillator (every phase step is near zero or negative), so the range is one-sided. Because the FTL
   drives the free-running offset to zero, the lock then sits at the edge that a slow oscillator loses first. A
   stronger injector needs both larger switches (about 64 um for a 20 MHz wide range) and a pulsegen output stage
   that swings their gates fully with edges near 30 ps. The one-sided range needs a decision at the loop level, for
   example an FTL target near the middle of the range.
2. **Enable step on the tank common mode.** At enable the Gm outputs fall from about 1.2 V to 0.34 V and the A-cell
   inputs from 1.16 V to 0.6 V, and c2 and cc carry that onto the tank. The tank common mode drops to 0.32 V and is
   back only to 0.54 V after 300 ns with the 100 kohm divider, which moves the frequency by about 2 % and spoils the
   relock allotment. A variant with PMOS supply headers instead of rail pulls (two headers and an inverter, 39
   devices) cut the step to +0.09 V at 25 ns, but lowered the amplitude to 0.33 V. It was run once in R1 and is
   not in cells/gblc.sp.
3. **A-cell phase lag.** f_c is 4.74 GHz (1.18 f_osc) and θ_A is 48.7 deg at f_osc, against 1.2 to 2 f_osc and
   40 deg. More A-cell current would help but the core is already at 2.9 mW of its 3.0 mW.
4. **Varactor span against drift.** The drift at fixed codes is -214 ppm/C (3.1 % over -40 to 105 C), so the
   rule of step plus twice the drift asks for 7.5 %, against 6.0 % in band 7. A larger varactor raises the DAC's
   LSB in MHz, so this is a trade with R4.
5. **Device count.** gblc, tank and injpair hold 105 kit devices (53 MOS, 11 rppd, 41 cap_cmim), against about 90.
   The excess is all cap_cmim, which ngspice models as a plain capacitor and resistor.
6. **Corners and mismatch.** Only tt was run. The start-up margin of 2.16 leaves little room at slow.
7. **Standby.** Leakage was not measured. The 120 uA centre-tap divider stays on in standby.
