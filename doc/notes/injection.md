# Injection notes (pulsegen, injpair, spur)

## 1 Design

### 1.1 pulsegen

pulsegen makes one pulse on each rising edge of ref. The pulse starts when start falls and ends when end rises, and
each of these edges drives its own device of the output gate: start switches XP16 under XP15, and end switches XN15
and turns XP15 off.

The pulse ends once XN4 has pulled the delay node down from vdd through the threshold of the NAND stage that makes
end. XN4 is an NMOS at the switch's length, driven to vdd like the switch, and the end path's other stages are sized
so that the width stretches at the corners where the switch conducts less. The switch's conductance integrated over
one pulse then holds within +-20 % over tt, slow and fast (section 3). XN4's own discharge is a small part of the
width: drawn at twice its length, it widened wcode 0 only from 36 to 41 ps at tt. The
delay node drives end through a single NAND stage (XP9, XN9), whose other input enq holds end high while injection is
off. XC0 and the gate of XP9 set wcode 0, and XC1 and XC2, switched at their bottom plates by wcode0 and wcode1, add
about 5 and 10 ps.

inj_en passes a latch that is transparent while ref is low. A change of inj_en just after a rising edge therefore
reaches the gate at the falling edge, so a skipped pulse is never cut short and the pulse after it is whole. While
the latch holds inj_en low, end stays high and the output cannot rise.

The code capacitors' floating plates start from the operating point, so the first pulse of a run is about 30 %
stronger than every later one. Benches take the later pulses.

### 1.2 injpair

Two equal 14 um NMOS switches lie across the tank, one with its drain on tank_p and one with its drain on tank_n, so
both nodes see the same load. They give 12.8, 7.9 and 19.3 mS at the peak of a wcode 0 pulse at tt, slow and fast,
with the tank's DC of 0.30 V on both sides.

## 2 Ports

The ports of the two cells are listed below.

| cell | pin | direction | function |
|---|---|---|---|
| pulsegen | ref | in | 125 MHz reference, a pulse on each rising edge |
| pulsegen | wcode0, wcode1 | in | width code, wcode1 is the MSB |
| pulsegen | inj_en | in | 1 injects, taken while ref is low |
| pulsegen | inj | out | gates of both injection switches |
| pulsegen | vdd, vss | supply | 1.2 V, ground |
| injpair | tank_p, tank_n | inout | tank nodes |
| injpair | inj | in | switch gates |
| injpair | vss | supply | bulk |

## 3 Pulse strength and widths

The strength run of the inject bench (section 4.1) gives the figures below for each width code, from
`python3 benches/r7_injector.py --corner CORNER --strength` on the schematic. The integral is the pair's conductance
over one pulse with 10 mV across it at the tank's DC, the turn-on width is taken at 10 % of the peak conductance, and
the peak is inj's, as a share of vdd.

| corner | wcode | integral (S*ps) | peak conductance (mS) | turn-on width (ps) | half-peak width (ps) | width at vdd/2 (ps) | peak (share of vdd) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.301 | 12.8 | 36.2 | 24.0 | 48.7 | 0.87 |
|  | 1 | 0.426 | 15.8 | 41.0 | 27.5 | 54.2 | 0.91 |
|  | 2 | 0.570 | 18.7 | 46.1 | 31.3 | 59.9 | 0.94 |
|  | 3 | 0.676 | 20.3 | 49.9 | 34.3 | 64.1 | 0.96 |
| slow | 0 | 0.244 | 7.9 | 47.6 | 31.1 | 67.2 | 0.87 |
|  | 1 | 0.379 | 10.5 | 55.0 | 36.6 | 76.0 | 0.92 |
|  | 2 | 0.534 | 12.9 | 63.0 | 42.6 | 85.0 | 0.96 |
|  | 3 | 0.648 | 14.2 | 68.8 | 47.1 | 91.5 | 0.98 |
| fast | 0 | 0.367 | 19.3 | 29.0 | 19.4 | 36.5 | 0.87 |
|  | 1 | 0.478 | 22.5 | 32.1 | 21.8 | 40.0 | 0.90 |
|  | 2 | 0.604 | 25.5 | 35.5 | 24.4 | 43.9 | 0.94 |
|  | 3 | 0.698 | 27.2 | 38.0 | 26.4 | 46.6 | 0.96 |

At wcode 0 the integral is 0.301 S*ps at tt, 19 % less at slow and 22 % more at fast, where the cells before this
change gave 0.36, 0.14 and 0.72 S*ps in the same kind of run. The architecture's rule of 35 to 70 ps at tt, at least
28 ps at fast and at most 100 ps at slow holds at the switch's turn-on for every code. wcode 0 peaks at 0.87 of vdd
at every corner and does not reach the rail, because a wcode 0 pulse wide enough to reach it did not lock at zero
offset at slow (section 7.1, attempt 7).

benches/pulsegen_width.sp (`make pulse-width CORNER=...`, schematic) runs one pulsegen per code into the pair on a
dummy tank of 1 pF a node, and checks the skip retiming. At every corner and code pulse 2 was whole after inj_en fell
inside it, pulse 3 was absent (peak under 3.3 mV) and pulse 4 was back. Its widths at vdd/2 of pulse 2 agree with the
table within 0.3 ps. The edges from 20 to 80 % of vdd take 16, 22 and 12 ps rising and 28 to 29, 38 to 40 and 22 to
23 ps falling at tt, slow and fast. pulsegen and the pair draw 135 to 143 uW at tt against the 0.6 mW allotted.

## 4 Injector bench

### 4.1 Method

benches/r7_injector.py holds the front end as the top has it: the bias block (with the loop deck's nodeset), the vco,
pulsegen, the lane quaddiv with its four cml2cmos into 60 fF each, div32 held in reset, the top's wire loads, and
vtune from a source through the rdac's output network. The reference has 40 ps edges behind 50 ohm. Every run uses
trap with the loop run's 5 ps maximum step.

A run without pulses but with the reference running gives the injection-off frequency from 26 to 42 ns. The sweep run
then spaces its reference edges 32 free-running cycles plus a seeded random share of half a cycle, so that each pulse
lands at a phase spread evenly over the cycle whatever the pulse before it did. A steady sweep was tried first and
fell into a repeating orbit of five landings once the pulses were strong. The phase step of a pulse is the distance
between the free-running grids fitted to the crossings 3.5 ns before it and 3.5 ns before the next pulse, so it holds
all that the oscillator does over one reference cycle, recovery included. The landing phase is inj's rising crossing
after the last rising crossing of tank_p - tank_n.

The curve repeats every half cycle for a conductance across the tank. An oscillator that runs df fast drifts
df x T_ref cycles a period, so it locks where the step is -df x T_ref on a falling slope. The lock edges are therefore
the largest and smallest measured steps over T_ref. The lock point is the falling zero of a three-harmonic Fourier
fit of the steps, and beta is minus the slope of a line through the points within 14 degrees of it. The null share
is where zero offset lies in the lock range, 0 at its low edge and 1 at its high edge. One sweep cycle in eight drops
its pulse, and the mean step of those cycles over T_ref is the skip shift, the frequency of a cycle without a pulse
less the injection-off frequency. The FTL nulls that cycle's offset, so its null lies at minus the skip shift, and
the skip null share places it in the lock range. R13 asks for 0.25 to 0.75.

With `--fold 1` the sweep spreads its landings over a whole cycle and the fit has four harmonics of one cycle, for a
response that repeats once a cycle (a charge into one node). Where that fit falls through zero twice, the lock point
of the smaller beta is kept.

The strength of a pulse is measured apart from the tank. A short run drives pulsegen from the same reference into
the pair alone, with the pair's nodes held at 0.305 and 0.295 V by sources. Half the difference of the two sources'
currents is the current through the pair, because the gate's coupling reaches both nodes equally, and that current
over 10 mV, integrated from a reference edge over 0.6 ns, is g_integral_sps. The bench takes the third pulse of the
run. The width from the switch's turn-on is the time that the conductance stays above 10 % of its peak, where inj
is near 0.8 V, the tank's DC plus the switch's threshold. The bench also prints the half-peak width, the width of inj
at vdd/2 and inj's peak as a share of vdd.

The FTL nulls the frequency of the cycle without a pulse, so the oscillator holds lock where the step is the skip
shift times T_ref. ftl_beta is the slope there, found on the same fit as beta.

`injector(folder, includes, vdd, wcode, band, vtune, f_free_hz, pulses, max_step, name)` in the same file runs one
sweep in a caller's run folder and returns beta, lock_low_hz, lock_high_hz, the lock phase, the dip and the curve
(landing phase, phase step and dip for each pulse), for the model's fits, with ftl_beta and its lock phase.

### 4.2 Results

The command bench inject (`signoff sim signoff/ilcm.toml inject --corner CORNER`, schematic) runs
`python3 benches/r7_injector.py --codes 0` at the band that the bench picks, vtune 0.72 V and 24 pulses. The results
of the present cells below come from that command by hand (`--run` in a scratch folder, tt and fast side by side,
then slow), with the wall time of each run on a loaded machine. A `signoff sim` of an earlier state of these cells
(section 7.1, attempt 7) timed out at tt after the bench's 15 minutes.

| corner | band | f_free (GHz) | integral (S*ps) | lock range (MHz) | null share | beta | skip shift (MHz) | skip null share | ftl_beta | dip (%) | fit rms (deg) | wall (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 4.0154 | 0.301 | -2.01 to +10.41 | 0.16 | 0.46 | -0.83 | 0.23 | 0.46 | 3.7 | 0.37 | 13.3 |
| slow | 4 | 4.0263 | 0.244 | +0.13 to +10.41 | no lock at zero | none | -0.79 | 0.06 | 0.28 | | 0.51 | 11.0 |
| fast | 9 | 4.0463 | 0.367 | -5.72 to +7.14 | 0.44 | 0.47 | -0.36 | 0.47 | 0.45 | 2.2 | 0.22 | 12.9 |

The same bench on the cells before this change is listed below.

| corner | band | f_free (GHz) | lock range (MHz) | null share | beta | skip shift (MHz) | skip null share | dip (%) | fit rms (deg) | wall (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | 4.0501 | -7.47 to +10.69 | 0.41 | 1.01 | +4.58 | 0.16 | 3.8 | 4.3 | 9.5 |
| slow | 3 | 4.0346 | -0.62 to +11.38 | 0.05 | 0.21 | +0.04 | 0.05 | 2.2 | 0.4 | 7.2 |
| fast | 9 | 4.0253 | -8.51 to +15.26 | 0.36 | 0.65 | +2.77 | 0.24 | 1.1 | 2.3 | 10.1 |

The table below is kept for the width codes, which the inject bench does not run. It came from earlier cells (band 6
then ran at 4.0111 GHz) and the earlier fit, with `python3 benches/r7_injector.py --corner CORNER --jobs 2` on the
schematic (tt at band 6 given on the command line, slow and fast at the band that the bench picked), vtune 0.72 V, 24
pulses a code. The lock edges are offsets of the injection-off frequency from 32 x f_ref that still lock, and the dip
is the amplitude lost just after a pulse at the lock point.

| corner | f_free (GHz) | wcode | width (ps) | lock range (MHz) | null share | beta | dip (%) |
|---|---|---|---|---|---|---|---|
| tt | 4.0111 (band 6) | 0 | 40.5 | -2.16 to +17.06 | 0.11 | 0.45 | 5.0 |
| tt | | 1 | 50.9 | -0.55 to +26.36 | 0.02 | 0.23 | 8.1 |
| tt | | 2 | 60.9 | +1.13 to +33.98 | no lock at zero | | |
| tt | | 3 | 69.2 | +3.23 to +36.65 | no lock at zero | | |
| slow | 4.0211 (band 1) | 0 | 47.3 | -0.51 to +10.52 | 0.05 | 0.17 | 3.1 |
| slow | | 1 | 62.5 | +0.79 to +21.38 | no lock at zero | | |
| slow | | 2 | 76.7 | +4.23 to +33.25 | no lock at zero | | |
| slow | | 3 | 88.3 | +7.25 to +42.35 | no lock at zero | | |
| fast | 4.0099 (band 9) | 0 | 36.0 | -6.14 to +19.71 | 0.24 | 0.46 | 2.8 |
| fast | | 1 | 43.2 | -5.57 to +26.58 | 0.17 | 0.40 | 5.7 |
| fast | | 2 | 50.3 | -4.32 to +31.16 | 0.12 | 1.39 | 8.5 |
| fast | | 3 | 56.3 | -1.66 to +34.57 | 0.05 | 0.63 | 14.6 |

Every curve has the same shape: a long stretch where the pulse delays the oscillator, down to 45 to 55 degrees, and
a short one near landing 110 to 140 degrees where it advances it by 3 to 8 degrees at most. The pulse that lands there
straddles the falling zero crossing. The lock range is therefore one-sided, and the FTL's null sits within 0.05 to
0.24 of its low edge. wcode 0 is the only code that locks at zero offset at every corner. It has beta of 0.45 at tt
and fast and 0.17 at slow, and the low edge lies 2.2, 0.5 and 6.1 MHz below zero. No code meets R13's middle half,
the +-10 MHz range or beta of 0.3 at slow (section 7).

## 5 Step check (R19)

On earlier cells, wcode 0 at tt was run again with half the loop's maximum step (`python3 benches/r7_injector.py --corner tt --band 6
--codes 0 --max-step 2.5e-12`, schematic) and compared below with the run of section 4.2.

| figure | 5 ps | 2.5 ps | difference |
|---|---|---|---|
| f_free (GHz) | 4.011139 | 4.013593 | +2.45 MHz |
| lock low edge (MHz) | -2.162 | -2.173 | -0.01 MHz |
| lock high edge (MHz) | +17.06 | +16.99 | -0.07 MHz |
| beta | 0.445 | 0.430 | -0.015 |
| null share | 0.1125 | 0.1134 | +0.001 |
| dip at the lock point (%) | 5.0 | 3.0 | -2.0 |

The injection-off frequency moves by 2.45 MHz, as trap's numerical frequency does, but the lock edges are offsets
from the frequency of the same run and move by less than 0.1 MHz. Every run that feeds the loop or the model must
therefore take f_free and the lock edges from runs with the same maximum step, as these benches do.

## 6 Spur bench

benches/spur_bench.py is the command bench spur (`make spur CORNER=...`, or `signoff sim signoff/ilcm.toml spur`).
It finds the residual offset that the loop leaves and locks the front end there:

1. The rdac on the bias block's vref is solved at every bit carry (36 codes), where an R-2R ladder steps farthest,
   and the largest step is taken.
2. The dtc, with the detector on its output, takes one code a reference period through four fine-code pairs inside
   coarse taps (319/320, 383/384, 447/448, 511/512/513). The coarse carries are left out, because the fine range
   overlaps a coarse step.
3. Two short runs at the ends of the bank pick the band, and two runs 50 mV apart give the oscillator's gain.
4. The residual is the larger of the largest DAC step times that gain and 0.5 MHz for each picosecond of DTC step,
   never less than the 1 ps that the detector is held to.
5. A locked run injects at wcode 0 from the first reference edge and drops the pulse of edge 23. The offset over
   that cycle is what the FTL sees, and vtune is stepped through the gain until it lies within 0.15 of the residual
   of 1.15 times the residual (three runs at most). The spur is the larger sideband 125 MHz from 2 GHz in a
   rectangular-window spectrum of clk0 over the four whole reference periods before the dropped pulse, and the lane
   edge must move less than 20 ps over them.

The results below come from `signoff sim signoff/ilcm.toml spur --corner CORNER` on the schematic, with the wall
time of the whole bench on one core. The first three rows are of the cells before section 7.1's attempt 7.

| corner | offset (MHz) | DAC step (mV), gain (MHz/V) | DTC step (ps) | spur low, high (dBc) | spur_dbc | settle (ps) | locked runs | wall (min) |
|---|---|---|---|---|---|---|---|---|
| tt | +0.588 | 0.519, -417 | 0.84 | -61.20, -60.92 | -60.92 | 4.25 | 3 | 14.8 |
| slow | +0.578 | 0.544, -583 | 0.86 | -54.45, -54.58 | -54.45 | 0.64 | 2 | 9.1 |
| fast | +0.557 | 0.545, -316 | 0.77 | -53.43, -53.20 | -53.20 | 0.88 | 2 | 11.8 |
| fast, present cells | +0.533 | 0.546, -240 | 0.77 | -53.05, -52.80 | -52.80 | 0.13 | 2 | 15.4 |
| tt, present cells | +0.542 | 0.519, -320 | 0.84 | -52.59, -52.42 | -52.42 | 0.16 | 2 | 14.1 |

On the present cells the spur is 8.5 dB higher at tt and 0.4 dB higher at fast, and both meet the row and its
stretch.

At the vtune of the locked run the injection-off frequency lies 5.97 MHz below 32 x f_ref at tt, 0.38 MHz above
it at slow and 4.02 MHz below it at fast (from the gain runs), so the cycle without a pulse runs 6.6, 0.2 and 4.6 MHz
faster than the oscillator does with injection off.

Two faults of the bench were found in these runs. With the dtc stepped every 4 ns, its delay near 2 ns at slow met
the falling edge, and the fine steps came out at 2.7 ps at tt and -4.5 ps at slow. The dtc is now stepped once a
reference period, which gives 0.84 ps at tt. The locked run also stopped 0.2 ns after the last edge, before the
195 ps pulse delay at slow, so the last pulse was missing. It now runs 0.5 ns past that edge.

### 6.1 Planted fault

tests/faults/pulsegen_wide_pulse.patch draws the replica XN4 at L = 0.26 um in place of 0.13 um, and the [[fault]]
pulsegen_wide_pulse expects the row inject_width_tt to fail under it. That row holds inject.w0_turn_on_width_ps to
the architecture's 35 to 70 ps at tt, where the present cells give 36.2 ps. A patched copy run by hand (`signoff sim
signoff/ilcm.toml inject --corner tt`, schematic, 13 minutes on a loaded machine) gave 206.6 ps, and the row was
missed. The sweep still ran to its end, with the lock range moved to +27.7 to +45.1 MHz and no lock at zero offset.

## 7 Limits not met

### 7.1 Lock range, null and beta (R13)

R13 asks for beta of 0.3 or more, a lock range of at least +-10 MHz about the injection-off frequency and the FTL's
null in the middle half of the range, at every corner and every width code in use. On the inject bench (section 4.2)
wcode 0 of the present cells meets beta at tt and fast, with 0.46 and 0.47 at the FTL's lock point, and gives 0.28
at slow, where it does not lock at zero offset. Its low edge lies 2.0 MHz below zero at tt, 0.13 MHz above it at slow
and 5.7 MHz below it at fast, against 10 MHz, and the FTL's null lies at a share of 0.23, 0.06 and 0.47 of the range,
against 0.25 to 0.75. The figures of the cells before attempts 7 to 10 were 1.01, 0.21 and 0.65 for beta, low edges
7.5, 0.6 and 8.5 MHz below zero and null shares of 0.16, 0.05 and 0.24. Attempts 1 to 6 were run at tt, the first
three on earlier cells. Attempts 5 and 6 ran
`python3 benches/r7_injector.py --corner tt --codes 0` (with `--fold 1` for attempt 5) on the schematic, with the
changed cell in a scratch copy.

| attempt | change | result (tt) |
|---|---|---|
| 1 | pair 12 um against 24 um, on a tank emulated at 0.30 V in a scratch run before the new tank landed, 51 ps pulses | -1.7 to +9.7 MHz (beta 0.34) against -2.8 to +14.2 MHz (0.45), null share 0.15 and 0.16 |
| 2 | pair 48 um with the output stage and its drivers doubled, on the final tank, 43.5 ps | -1.97 to +29.8 MHz, null share 0.06, beta 0.39 |
| 3 | codes moved to 35, 42, 48 and 54 ps, 24 um pair, final tank | 35 ps: -1.45 to +13.2 MHz (null 0.10, beta 0.47); at slow 38 ps: -0.31 to +6.9 MHz (beta 0.05) and 48 ps: -0.33 to +12.3 MHz (beta 0.20) |
| 4 | a cross-coupled NMOS pair switched by the same pulse beside the 24 um pair (a branch that was not kept) | -7.31 to +12.73 MHz, beta 0.70 |
| 5 | one-sided sink, 36 um from tank_p to vss with 36 um of dummies on tank_n, band 7 | -11.5 to +22.6 MHz from the extreme steps, no lock point placed (below) |
| 6 | pair 36 um against 24 um, pulsegen unchanged, band 6 | -7.20 to +16.87 MHz, null share 0.30, beta 0.21, skip null share 0.12 (against -7.47 to +10.69, 0.41, 1.01 and 0.16); at slow -0.76 to +11.74 MHz, null share 0.06, beta 0.20 |

Attempts 7 to 10 followed the design review's finding that the pulse of the cells in the table above was a runt
at slow. Its switch conducted only above the tank's DC plus its threshold, so the integral of its conductance was
0.36, 0.14 and 0.72 S*ps at tt, slow and fast. Each attempt makes the width with the replica of section 1.1 and
changes the width and the pair as listed. The integral and widths are those of the strength run, and the slow sweep
was run with `python3 benches/r7_injector.py --corner slow --codes 0` on the schematic (attempt 7 through `signoff
sim`, attempt 9 in a scratch copy). ftl_beta of attempts 7 to 9 was found afterwards from each run's saved curve.

| attempt | pair, XC0 | integral tt, slow, fast (S*ps) | turn-on width tt, slow (ps) | peak (share of vdd) | slow: lock range (MHz), ftl_beta |
|---|---|---|---|---|---|
| 7 | 7 um, 3 um | 0.288, 0.262, 0.309 | 44, 60 | 0.95 to 0.96 | +0.45 to +9.00, 0.12 |
| 8 | 10 um, 1.5 um | 0.281, 0.238, 0.327 | 38, 51 | 0.90 | +0.09 to +9.62, 0.18 |
| 9 | 14 um, 0.8 um (below the kit's 1.14 um) | 0.286, 0.228, 0.353 | 36, 47 | 0.86 to 0.87 | +0.04 to +10.11, 0.20 |
| 10 (kept) | 14 um, 1.14 um | 0.301, 0.244, 0.367 | 36, 48 | 0.87 | +0.13 to +10.41, 0.28 |

The integral now holds within +-20 % over corners, but beta at slow rose much less than the integral. The
flat-topped pulse of attempt 7 left slow with no lock at zero offset, and the narrower pulses of attempts 8 to 10
moved the low edge from +0.45 to about +0.1 MHz and raised ftl_beta from 0.12 to 0.28. The FTL holds the injection-off
frequency 0.79 MHz above 32 x f_ref at slow, inside the range, so the loop still locks there. At slow the core's phase offset is near 64 degrees (below), so only a pulse much shorter than a quarter
cycle advances the oscillator at all. The width's floor of 35 ps at tt, which the replica stretches to 48 ps at slow,
and the 20 to 25 ps edges into the pair leave no room for that. At tt and fast beta is 0.46 and 0.47 against 1.01 and
0.65 before, and the lock ranges are narrower, because the pulse there is weaker than it was. beta at the FTL's lock
point now spans 0.28 to 0.46 over corners, against 0.21 to 1.01. beta of 0.3 at slow, the +-10 MHz range and the
null in the middle half stay open.

A conductance across the tank removes charge in proportion to the tank voltage. Near a voltage peak it mostly takes
amplitude, and near a zero crossing it mostly moves the phase. The gain-boosted core runs off the tank's resonance,
where the tank's phase cancels the A-cell's lag ("A 167 uW 915 MHz Gain-Boosted LC VCO", section III.A, and 40 to 50
degrees in section III.C). While the amplitude recovers after a pulse, the core's larger gain at low amplitude pulls
the frequency further down, so every dip is followed by a delay of about tan(theta) times the relative dip. Summed
over a pulse that would take the share D of the amplitude at a peak, the largest advance is
D (sinc(omega w) / cos(theta) - tan(theta)) and the largest delay D (sinc(omega w) / cos(theta) + tan(theta)). The
null share is then at most (1 - sin(theta)) / 2 for short, weak pulses, 0.15 at 45 degrees, and it falls as the
pulse widens, which is why wcode 2 and 3 never lock at zero offset. Stronger pulses do not help, because a tank that
is damped below critical during the pulse stops turning and adds a delay of its own (attempt 2). The null shares
of 0.11, 0.05 and 0.24 measured on the earlier cells are what this bound gives for a phase of 51, 64 and 31 degrees
at tt, slow and fast. The cells before attempt 7 gave 0.41, 0.05 and 0.36, which the same bound places near 10, 64
and 16 degrees, so slow is where the core's phase offset still makes the range one-sided.
A two-sided range therefore needs a core whose phase offset is under about 25 degrees, or an injection that does not
take energy from the tank.

Attempt 5 tried the second within injpair's own pins. A switch from tank_p to vss draws charge mostly through the
tank's 0.30 V DC, so each pulse is a kick of one sign, whose phase response repeats once a cycle and takes no energy
on average over the landing phase. The sweep gave steps that scatter by 18 degrees rms about a four-harmonic fit, with
a mean of 22 degrees of delay and dips up to 23 %. Pulses that landed 5 degrees apart moved the phase by -34 and +33
degrees, so the step depends on the pulses before it and not on the landing alone. The likely carrier of that memory
is the tank's common mode, which the sink pulls down with each pulse and which settles through the centre tap's
network, but the run did not probe it. A kick of this kind must come in equal and opposite parts on both nodes, which
needs an inverted pulse and a PMOS source from vdd, so new pins on injpair and pulsegen and a change to vco.sp.

### 7.2 Spur bench CPU time

The spur bench takes 9 to 15 minutes of one core a corner against the 3 minutes allotted. Each locked run is 194 ns
of the front end at the loop's 5 ps step (about 3 minutes), and the vtune search takes two or three of them to bring
the offset within 0.15 of the residual.

### 7.3 Inject bench wall time

The inject bench's hand runs of section 4.2 took 13.3, 11.0 and 12.9 minutes at tt, slow and fast on a loaded
machine, two at a time, against the bench's time-out of 15 minutes. A `signoff sim` at tt of attempt 7 timed out
there. The sweep run takes about 10 minutes of it.

## 8 Design failures

The replica pulse of section 1.1 went through the steps below, each judged by the strength run at three corners
(switch_integral of benches/r7_injector.py, schematic).

1. **Replica as a pass device.** An NMOS from the ramp to the delay node with its gate at vdd charged the node only
   to about vdd less its threshold, 0.55 to 0.6 V at tt, close to the next stage's threshold. The pulse came out
   476 ps wide at tt and did not end at slow. Fix: the replica pulls the precharged delay node down to vss.
2. **Three stages after the delay node.** With the pulled-down node, an inverter, the old stop stage and the end
   inverter made the pulse 118 to 150 ps wide at tt, although the integral already held within 5 % over corners.
   Fix: one NAND stage (XP9, XN9) from the delay node to end.
3. **Runt at wcode 0.** With the pair at 6 um and the output stage halved to 48 um, wcode 0 peaked at 1.07 V at tt.
   The stacked PMOS pair was set to 64 um for attempt 7, which reached 0.95 of vdd. The present 14 um pair and the
   narrower pulse leave wcode 0 at 0.87 of vdd (section 3).
