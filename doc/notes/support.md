# Sizing tables, bias and rdac notes

## 1 Sizing tables

tables/make_tables.py sweeps sg13_lv_nmos and sg13_lv_pmos at W = 1 um and L = 0.13, 0.26 and 0.5 um, with VDS held
at 0.6 V and |VGS| stepped from 0 to 1.2 V in 50 mV steps. One DC sweep per device and corner covers all three
lengths. The figures come from the operating-point values of the PSP instance inside the kit subcircuit (ids, gm,
gds, fug, vth), and ft is the model's fug, which includes the overlap capacitances. The inverter for the FO4 delay is
the project's own (Wn 1 um, Wp 2 um, L 0.13 um). It is driven by a copy of itself and drives four copies, which drive
sixteen. `python3 tables/make_tables.py` rewrites every table in a few seconds.

The files and their columns are listed below.

| file | columns |
|---|---|
| gmid_nmos_CORNER.csv, gmid_pmos_CORNER.csv | l_um, vgs_v, id_w_ua_um, gm_id_per_v, ft_ghz, gm_gds, vth_v |
| fo4.csv | corner, tphl_ps, tplh_ps, fo4_ps |

The FO4 delays from the last run are given below.

| corner | FO4 (ps) |
|---|---|
| tt | 68.7 |
| slow | 94.7 |
| fast | 50.5 |

Note that the kit's NMOS threshold at L = 0.5 um (0.29 V) is well below that at 0.13 um (0.46 V). It comes from the
halo implants (reverse short-channel effect), and it is why the longer devices make better pass switches near
mid-rail.

## 2 Bias

### 2.1 Design

bias is a beta-multiplier reference. XN1 and XN2 (K = 4) share their gates at vbn, and a 1.7 kohm rppd under XN2
sets 50 uA in each branch at tt. The PMOS pair XP3 and XP4 closes the loop at vbp, and each of the nine outputs is
a copy of XP4 that sources 50 uA into its consumer's diode. An output matches XP4 best when the consumer's diode
sits near vbn (0.38 V at tt). The current is set for constant gm of the NMOS pair, not for constant current, so it
moves with temperature and process (section 2.3).

A start-up branch senses vbn. While the core is off, XPweak pulls node kick high and XNkick draws current from vbp
into vbn until XNsense turns on and pulls kick back below 0.15 V.

### 2.2 Standby

en = 0 clamps vbp to vdd and vbn to vss, which stops the core and every output, and it holds kick low. The filter
capacitors on vbp (96 fF) and vbn (294 fF) are switched off the core and keep their charge. On wake they are
switched back, and the core restarts from the shared charge with help from the start-up branch.

### 2.3 Results

The figures below come from benches/bias_restart.py, with each output loaded by a 10 um / 0.5 um diode NMOS and
50 fF. en is low until 50 ns, high until 450 ns, low until 650 ns and high again, with 40 ps edges behind 200 ohm.
Restart is the time from the last en edge until every output stays within 1 % of its final value. Core power
excludes the nine output currents, and total power includes them.

| corner | restart (ns) | first start (ns) | output (uA) | core power (uW) | total power (uW) | standby (uW) |
|---|---|---|---|---|---|---|
| tt | 19.3 | 19.0 | 50.2 | 120.2 | 662.5 | 0.027 |
| slow | 23.1 | 27.5 | 51.2 | 116.8 | 642.0 | 0.134 |
| fast | 13.4 | 13.0 | 51.0 | 127.8 | 706.4 | 0.008 |

An output's current depends on the voltage of its consumer's diode. A DC sweep of one output, with the other eight
on diode loads, gave the figures below (scratch deck, not kept).

| output voltage (V) | 0.2 | 0.4 | 0.6 | 0.7 | 0.9 |
|---|---|---|---|---|---|
| tt (uA) | 51.5 | 50.1 | 48.4 | 47.4 | 44.4 |
| slow (uA) | 52.5 | 51.2 | 49.5 | 48.4 | 44.0 |

benches/bias_restart.py was also run once at four crossings of the specification's ranges, with the figures
below.

| crossing | restart (ns) | output (uA) | core power (uW) |
|---|---|---|---|
| ss, 1.14 V, -40 C, res/cap wcs | 26.5 | 31.0 | 71.5 |
| ff, 1.14 V, 105 C, res/cap bcs | 15.8 | 73.7 | 166.7 |
| ff, 1.26 V, -40 C, res/cap wcs | 14.0 | 40.6 | 101.7 |
| ss, 1.14 V, 105 C, res/cap bcs | 20.3 | 64.3 | 147.0 |

The output ranges from 31 to 74 uA over the crossings although it stays within 2.5 % of 50 uA at the three named
corners, where the process and temperature shifts cancel. Consumers that need a fixed current rather than a fixed gm
must allow for this range.

### 2.4 Failures and fixes

| failure | cause | fix |
|---|---|---|
| Restart took 34 ns at tt with 0.6 pF on vbp | The capacitor shares its charge with about 0.35 pF of clamped mirror gates, which leaves vbp 0.1 V high, and the loop then settles with a time constant near 8 ns | Filter capacitors cut to 96 fF (vbp) and 294 fF (vbn), restart 22 ns |
| Restart took 33.8 ns at ss, 1.14 V, -40 C | The core current falls to 31 uA there and restart was set by the start-up branch | XPweak shortened to 4 um and XNkick widened to 2 um, restart 26.5 ns |

The vbp filter is now small, so the mirror gate line is filtered mainly by its own gate capacitance. Total power
at tt is 662.5 uW once the nine 50 uA outputs are counted, which is above the 0.3 mW allotment if those currents are
booked to bias.

## 3 rdac

### 3.1 Design

rdac is a 10-bit two-level string of kit rppd. The coarse string has 32 segments of 310 ohm between two end
resistors, rbottom and rtop, which are parameters of the subcircuit and place code 0 and code 1023. They put the
ends at 0.05 V and 0.50 V at tt, on the varactor's live range at the tank's 0.6 V DC, and about 45 uA flows through
the string. dac[9:5] selects segment k. The bottom tree connects coarse node k and the top tree connects
node k + 1 to the two ends of a fine string of 32 units of 2.5 kohm, and the fine tree picks one of its 32 taps with
dac[4:0]. Every tree is a binary tree of NMOS switches, decoded directly from the code and its complement, so
there is no decoder. The tap drives vtune through a 10 kohm rppd and a 1 pF cap_cmim. The fine units were 80 kohm and the filter 150 kohm and 200 fF at first, which left vtune a source resistance of several hundred kohm, and the varactor's rectified current then moved vtune by tens of millivolts within the loop run (doc/notes/loop.md). The table of section 3.2 was run with those first values.

The transfer curve is monotonic by construction. Within a segment the taps divide one resistor chain. Across a
boundary, code 32k + 31 lies below node k + 1 as loaded by segment k, and code 32(k + 1) lies above node k + 1 as
loaded by segment k + 1, because moving the fine string's load up the string raises that node. The series resistance
of the two tree paths only widens the boundary step.

The tree switches above 0.45 V are 6 um / 0.26 um, because their gate drive falls to about 0.4 V at the top of the
range at the slow corner, and those below are 2 um / 0.13 um. The fine tree switches are 1 um / 0.26 um. Their gate
tunnelling current flows out through the fine string and bows each segment by about 0.1 LSB, and narrower switches
would slow the output at the top of the range. en = 0 opens XNfoot under the string, which stops its current, and
vtune then drifts upwards.

The cell holds 207 MOS devices and 67 rppd (274 PSP and OSDI devices) and one cap_cmim.

### 3.2 Results

The figures below come from benches/rdac_steps.py. The transfer curve is 1024 operating points, one per code, with
60 fF on vtune for the varactor gates and their route. The step is from code 511 to 512, driven through 200 ohm
with 40 ps edges. Settling is to 0.5 LSB, and the glitch is the peak deviation and the area of vtune against its
final value after that step.

| figure | tt | slow | fast |
|---|---|---|---|
| vtune at code 0 (V) | 0.151 | 0.145 | 0.157 |
| vtune at code 1023 (V) | 0.753 | 0.713 | 0.793 |
| mean LSB (mV) | 0.588 | 0.555 | 0.622 |
| largest step (mV) | 0.776 | 0.812 | 0.822 |
| smallest step (mV) | 0.525 | 0.534 | 0.449 |
| largest DNL (LSB) | 0.32 | 0.46 | 0.32 |
| largest INL (LSB) | 0.90 | 0.52 | 2.38 |
| power (uW) | 73.3 | 59.6 | 89.9 |
| standby (uW) | 0.002 | 0.004 | 0.002 |
| settling, 511 to 512 (ns) | 158 | 194 | 131 |
| glitch peak (mV) | 8.4 | 7.5 | 9.6 |
| glitch area (mV ns) | 490 | 537 | 458 |

Every step is positive at all three corners. The largest step lies at code 992 at tt and slow, where the tree
switches are weakest, and at code 1 at fast. Both ends scale with vdd because the string hangs from it.

The same bench was run once at two crossings of the specification's ranges, with the figures below. Both stay
monotonic. At slow and cold the top-half switches conduct poorly at 0.7 V and the step at code 992 grows to 4 LSB.
At fast and hot the gate tunnelling of the fine switches bows the segments near the bottom of the range.

| crossing | code 0 (V) | code 1023 (V) | largest step (mV) | smallest step (mV) | INL (LSB) | power (uW) | glitch area (mV ns) |
|---|---|---|---|---|---|---|---|
| ss, 1.14 V, -40 C, res/cap wcs | 0.143 | 0.713 | 2.247 | 0.480 | 4.28 | 60.8 | 478 |
| ff, 1.14 V, 105 C, res/cap bcs | 0.146 | 0.716 | 0.860 | 0.300 | 3.99 | 72.3 | 461 |

### 3.3 Failures and fixes

| failure | cause | fix |
|---|---|---|
| A 30 mV glitch and 260 ns of settling on the 511 to 512 step with 10 um / 0.5 um coarse switches | Wide switches put several picofarads on the tree nets, which are recharged through a string of several kohm | Coarse switches cut to 2 um / 0.13 um below 0.45 V and 6 um / 0.26 um above, string current raised from 40 to 60 uA |
| Fine steps bowed by up to 0.25 LSB at the bottom of the range | Gate tunnelling of the 2 um fine switches flows out through the 80 kohm units | Fine switches narrowed to 1 um |

Two drive schemes were tried against the glitch and dropped, since neither helped in both directions of the
step: complement inverters with a weak pull-down (make before break) and an rppd in series with each true line. A
scratch copy of the cell with its complement lines brought out as ports, driven by sources with edges exactly
aligned to the true lines, still gave 395 mV ns on the 511 to 512 step, so the drive timing is not the cause.

### 3.4 Open issues

The glitch is the main open issue. Every internal net of a tree is tied to some coarse node through the switches that
are on, and a code change that carries through several levels moves many of those nets by up to 15 segments (0.28 V).
Their junction and wire capacitance, an estimated 1 pF in all, is recharged through the string, which has a few kohm
of Thevenin resistance, and the area follows from that product. A single coarse bit change (code 0 to 32) moves every
net by one segment only and shows no glitch beyond the normal step. The area of 490 mV ns at tt is about 0.6 rad of
oscillator phase for an oscillator gain of 200 MHz/V. A Gray code from the logic, decoded by a reflected tree, would
move the nets by about one segment on every LSB step. It changes the dac interface and has not been tried.

The cell is 24 devices over the 250 intended, mostly because the complements need ten inverters.

The table of section 3.2 was run with the first-guess ends of 0.15 V and 0.75 V. The oscillator bench then placed
the varactor's live range at about 0.0 to 0.5 V, so rbottom and rtop were changed to 1.0 kohm and 15.4 kohm, which
give 0.053 V and 0.503 V at tt (an operating-point check of codes 0, 512 and 1023). The steps of the table have not
been rerun with these ends. Above about 0.68 V the top-half switches conducted poorly at slow, which the lower top
end avoids.

## 4 Runs

Every figure above comes from the runs below, all on the cells in cells/ at the time and one ngspice thread each.

| command | corners | figures |
|---|---|---|
| `python3 tables/make_tables.py` | tt, slow, fast | tables/*.csv |
| `python3 benches/bias_restart.py --corner C --run R` | tt, slow, fast | table in 2.3 |
| `python3 benches/bias_restart.py --header H --run R` | four crossings | table in 2.3 |
| `python3 benches/rdac_steps.py --corner C --run R` | tt, slow, fast | tables in 3.2 |
| `python3 benches/rdac_steps.py --header H --run R` | two crossings | table in 3.2 |
