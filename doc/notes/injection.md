# Injection notes (pulsegen, injpair, spur)

## 1 Design

### 1.1 pulsegen

pulsegen makes one pulse on each rising edge of ref. The pulse starts when start falls and ends when end rises, and
each of these edges drives its own device of the output gate: start switches XP16 under XP15, and end switches XN15
and turns XP15 off. Both are full-swing edges of long levels, so a narrow pulse never has to pass a chain of gates as
a runt (section 8, failure 1).

The width is set by the ramp inverter (XN4, XP4), 0.45 kohm of rppd (XR1) and the cap_cmim on the delay node. XC0
sets wcode 0, and XC1 and XC2, switched at their bottom plates by wcode0 and wcode1, add about 10 and 20 ps. The
resistor, the capacitors and the gate of XN7 make up most of the delay, so the width moves less over corners than a
gate delay does: wcode 3 is 28 % wider at slow and 19 % narrower at fast, against +38 % and -26 % for an FO4
(tables/fo4.csv).

inj_en passes a latch that is transparent while ref is low. A change of inj_en just after a rising edge therefore
reaches the gate at the falling edge, so a skipped pulse is never cut short and the pulse after it is whole. While
the latch holds inj_en low, stop stays low and end high, and the output cannot rise.

### 1.2 injpair

Two equal 24 um NMOS switches lie across the tank, one with its drain on tank_p and one with its drain on tank_n, so
both nodes see the same load. With the tank's DC at 0.30 V, a 12 um switch has 104, 157 and 77 ohm at tt, slow and
fast (gate at vdd), so the pair is near 26 ohm across the tank at tt. Half and twice that width were run (section 7).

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

## 3 Pulse widths

benches/pulsegen_width.sp runs one pulsegen per width code, each loading the real injpair across a dummy tank of
1 pF a node at 0.30 V, with a reference of 40 ps edges behind 50 ohm (`make pulse-width CORNER=...`, schematic).
The width is taken at vdd/2 on inj, the edges from 20 to 80 % of vdd, and the power is the mean supply power over
one reference period with one pulse. Every code gave a whole pulse 2 after inj_en fell inside it, no pulse 3 (peak
under 2 mV) and pulse 4 back, so the skip retiming holds at every corner.

| corner | wcode 0 (ps) | wcode 1 (ps) | wcode 2 (ps) | wcode 3 (ps) | limit | inj peak, wcode 0 to 3 (V) | rise, fall (ps) | power (uW) |
|---|---|---|---|---|---|---|---|---|
| tt | 40.5 | 50.9 | 60.9 | 69.2 | 35 to 70 | 1.02 to 1.21 | 17 to 18, 22 to 24 | 205 to 220 |
| slow | 47.3 | 62.5 | 76.7 | 88.3 | at most 100 | 0.91 to 1.14 | 23 to 30, 30 to 39 | 174 to 191 |
| fast | 36.0 | 43.2 | 50.3 | 56.3 | at least 28 | 1.14 to 1.28 | 13, 17 to 18 | 242 to 256 |

The power of pulsegen and injpair at tt is 0.22 mW against the 0.6 mW allotted. The narrowest pulse does not reach
vdd at tt and slow, because its 20 to 80 % edges take most of its width.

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

`injector(folder, includes, vdd, wcode, band, vtune, f_free_hz, pulses, max_step, name)` in the same file runs one
sweep in a caller's run folder and returns beta, lock_low_hz, lock_high_hz, the lock phase, the dip and the curve
(landing phase, phase step and dip for each pulse), for the model's fits.

### 4.2 Results

The command bench inject (`signoff sim signoff/ilcm.toml inject --corner CORNER`, schematic) runs
`python3 benches/r7_injector.py --codes 0` at the band that the bench picks, vtune 0.72 V and 24 pulses. Its results
are listed below, with the wall time of the whole bench on one core.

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

wcode 0 at tt was run again with half the loop's maximum step (`python3 benches/r7_injector.py --corner tt --band 6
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
time of the whole bench on one core.

| corner | offset (MHz) | DAC step (mV), gain (MHz/V) | DTC step (ps) | spur low, high (dBc) | spur_dbc | settle (ps) | locked runs | wall (min) |
|---|---|---|---|---|---|---|---|---|
| tt | +0.588 | 0.519, -417 | 0.84 | -61.20, -60.92 | -60.92 | 4.25 | 3 | 14.8 |
| slow | +0.578 | 0.544, -583 | 0.86 | -54.45, -54.58 | -54.45 | 0.64 | 2 | 9.1 |
| fast | +0.557 | 0.545, -316 | 0.77 | -53.43, -53.20 | -53.20 | 0.88 | 2 | 11.8 |

At the vtune of the locked run the injection-off frequency lies 5.97 MHz below 32 x f_ref at tt, 0.38 MHz above
it at slow and 4.02 MHz below it at fast (from the gain runs), so the cycle without a pulse runs 6.6, 0.2 and 4.6 MHz
faster than the oscillator does with injection off.

Two faults of the bench were found in these runs. With the dtc stepped every 4 ns, its delay near 2 ns at slow met
the falling edge, and the fine steps came out at 2.7 ps at tt and -4.5 ps at slow. The dtc is now stepped once a
reference period, which gives 0.84 ps at tt. The locked run also stopped 0.2 ns after the last edge, before the
195 ps pulse delay at slow, so the last pulse was missing. It now runs 0.5 ns past that edge.

### 6.1 Planted fault

tests/faults/pulsegen_wide_pulse.patch draws pulsegen's width resistor 6 um long in place of 0.6 um, and the
[[fault]] pulsegen_wide_pulse expects row ref_spur to fail under it. A patched copy run by hand
(`signoff sim signoff/ilcm.toml spur --corner tt`, schematic, 7.1 minutes) gave pulses of 211 ps, and the lane
clock made 15 rising edges in a reference period in place of 16, with lines 125 MHz either side of 2 GHz at -9.2 dB.
The bench stopped with "the carrier is not the largest line near its frequency", and the row was not measured.

## 7 Limits not met

### 7.1 Lock range, null and beta (R13)

R13 asks for beta of 0.3 or more, a lock range of at least +-10 MHz about the injection-off frequency and the FTL's
null in the middle half of the range, at every corner and every width code in use. On the inject bench (section 4.2)
wcode 0 meets beta at tt and fast, with 1.01 and 0.65, but gives 0.21 at slow. Its low edge lies 7.5, 0.6 and 8.5 MHz
below zero at tt, slow and fast, against 10 MHz, and the FTL's null lies at a share of 0.16, 0.05 and 0.24 of the
range, against 0.25 to 0.75. The attempts below were run at tt, the first three on earlier cells. Attempts 5 and 6 ran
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

The best figures are those of the committed cells at wcode 0 in section 4.2.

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
at tt, slow and fast. The committed cells give 0.41, 0.05 and 0.36, which the same bound places near 10, 64 and 16
degrees, so slow is where the core's phase offset still makes the range one-sided.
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
