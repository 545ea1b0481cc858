# Oscillator design notes (vco)

## 1 Design

The parent vco holds four cells: the gain-boosted core gblc, the tank (band bank, varactor pair and centre-tap
bias), the coil model and the injection pair injpair. The two quaddiv copies are not part of vco, but every bench
below places both of them on the tank with their outputs loaded by 20 fF each.

### 1.1 Tank and coil

The tank's DC comes from the bias block's reference vref (0.30 V), not from vdd. The centre tap hangs from vref
through 0.1 kohm of rppd and is held by 10 pF of cap_cmim. The centre tap draws no DC current, so the 120 uA divider
of the first design and its 144 uW of standby power are gone. With its source at 0.30 V, the NMOS injection switch
has a threshold of 0.492 V at slow, which leaves it about 0.35 V of overdrive. The 10 pF also holds the common mode
of both tank nodes from about 50 MHz upwards, where the core's common-mode conductance turns negative (section 5,
failure 7).

The varactor pair is sg13_lv_nmos with rfmode = 1 (W 74 um, L 0.25 um, 8 fingers), with its gate on vtune and its
source and drain on the tank node, so a higher vtune gives more capacitance and a lower frequency. Its fingers are
about 9 um long for the best Q (section 5, failure 10). Fifteen thermometer units of cap_cmim pairs with NMOS
switches make the 16 bands. A closed unit is held at vss by a small pull-down on one plate, and an open unit has both
plates held at vdd through 240 kohm of rhigh from its inverted band bit, so that the switch junctions stay
reverse-biased over the whole swing (section 5, failure 13). The coil is 3.03 nH differential (two 0.946 nH halves
with k = 0.6), with Q = 11 at 4 GHz and 27 C and aluminium's 0.39 %/C on its series resistance.

### 1.2 Core

Each half follows "A 167 uW 915 MHz Gain-Boosted LC VCO", section II.A (Fig. 5). The tank node drives the A-cell
through Cc (0.6 pF). The A-cell is an inverter (45 um NMOS, 68 um PMOS) self-biased by a 10 kohm R_F, between a
footer and a header switch. A 0.44 kohm rhigh between the two A-cell outputs sets the A-cell's corner frequency f_c
near 1.2 times f_osc at slow, so that the A-cell lags at most 40 degrees (section 5, failure 14).
Each A-cell input also sees the opposite output through 40 fF, which cancels most of the A-cell's Miller capacitance
in the differential mode. The A-cell output drives the Gm-cell gates through coupling capacitors, and the Gm-cell
output (gmo) is coupled to the tank through C2 (0.4 pF).

The two Gm-cells share one PMOS tail (3.2 mA at tt) and one NMOS tail (2.3 mA), and no capacitor sits on either
shared source node. xm5, an NMOS beside the NMOS tail with its gate on the Gm output common mode, takes the
difference between the tails (section II.B of the paper). Because xm5 is referred to vss, the Gm output common mode
sits near 0.5 V at every corner, and M3 and M4 each keep 0.3 to 0.4 V. The PMOS Gm gates take their DC from the
shared NMOS source, which keeps the PMOS tail 0.2 to 0.4 V below vdd.

The load resistor is rhigh for its temperature coefficient of -0.23 %/C. The oscillator runs below the tank's
resonance by an offset that grows as the coil's resistance rises with temperature, and the rhigh load raises the
A-cell's corner with temperature by about as much, which shortens that offset again (section 5, failure 9).

The core's diode takes 61 uA at tt from the bias block, 18 uA of it from the beta multiplier (which follows T / R)
and 42 uA from vref across rsil (+0.31 %/C), which falls with temperature. The sum is 50 uA at slow and 53 uA at ss
and -40 C, where the beta multiplier alone gave 31 uA and the start-up margin was 1.18 (section 5, failure 15). The
PMOS tail copies it 53 times.

### 1.3 Standby

en = 0 pulls the PMOS mirror gate to vdd and opens the A-cells' header and footer, so the core draws only leakage and
the 1 uA of a vdd/2 divider. In standby that divider holds the A-cell inputs and the Gm output common mode near
vdd/2, their levels when running, so that en moves little charge through Cc and C2 onto the tank. The bias block's
falling-share branch for gblc (section 1.2) is opened at its foot by the same en.

## 2 Ports

The vco pins are listed below in order.

| pin | direction | function |
|---|---|---|
| tank_p, tank_n | inout | tank, DC at vref, to both quaddiv clock inputs |
| band0 .. band14 | in | thermometer code, a 1 switches a unit in (lower frequency) |
| vtune | in | varactor gate from rdac, a higher vtune gives a lower frequency |
| vref | in | tank DC reference from bias, 0.30 V |
| inj | in | injection pulse from pulsegen |
| ibias | in | 50 uA sourced by bias into the core's diode |
| en | in | 1 active, 0 standby |
| vdd, vss | supply | 1.2 V, ground |

## 3 vtune live range

The table below gives the varactor's live range in the running oscillator, measured on the core before failures 13
to 15 of section 5. Each corner ran
`python3 benches/vco_tune.py --corner CORNER --mode live` on the schematic: band 7, vtune from a bench source
through the rdac's output network, 0.30 to 1.20 V in 0.05 V steps, 16 ns from a 0.2 V differential kick with the
last 8 ns measured, a 5 ps maximum step, and vref from the bias block. The ends are where the frequency has moved
10 % and 90 % of its whole swing between 0.30 and 1.20 V. The slope is negative, since a higher vtune gives a lower
frequency.

| corner | low end (V) | high end (V) | mean slope (MHz/V) | peak slope (MHz/V) | swing, 0.30 to 1.20 V | amplitude (V) |
|---|---|---|---|---|---|---|
| tt | 0.405 | 1.066 | -383 | -414 at 0.725 V | 316 MHz (8.3 %) | 0.97 to 1.13 |
| slow | 0.413 | 1.003 | -443 | -508 at 0.725 V | 327 MHz (8.9 %) | 0.68 to 0.83 |
| fast | 0.400 | 1.088 | -351 | -374 at 0.825 V | 301 MHz (7.6 %) | 1.15 to 1.35 |

The oscillator swings about 1 V differential at tt, so the varactor's C-V curve is smeared over a wider range than
its small-signal step, and the high end lies 0.05 to 0.14 V above 0.95 V. The range has its middle near 0.73 V,
where the rdac's range of 0.447 to 0.944 V (tt) also has its middle, so moving the varactor would not help. That
range holds 62 % of the swing at tt, 70 % at slow and 59 % at fast, and it is what the band table and the span of
section 6 were measured with. An earlier table, taken with a smaller core, a 50 um varactor and 0.55 V of amplitude,
gave ends of 0.49 to 0.97 V at tt.

## 4 Oscillator bench

benches/osc_bench.py is the command bench osc. At one corner it holds gblc, tank, injpair and coil (vco), both
quaddiv copies, the bias block with the loop deck's nodeset and, for the DAC's levels and the runs at a fixed code,
the rdac. Every transient uses trap with the loop run's 5 ps maximum step. Runs go to parallel workers of one
ngspice thread each (as many as signoff hands the bench, one by default, or `--jobs` and OSC_WORKERS by hand). The
bench prints the CPU of its runs by stage and in all (section 6.5).

The figures are measured as listed below.

| figure | measurement |
|---|---|
| vtune_low_v, vtune_high_v | rdac output at codes 1023 and 0 (operating point, vref from the bias block) |
| cover_lo_ghz, cover_hi_ghz | contiguous range that holds 4.0 GHz over all 16 bands, each run at both rdac ends (6.5 ns runs from a 0.5 V kick, frequency from rising zero crossings after 2.5 ns) |
| overlap_min_pct | least span that two adjacent bands share, over the distance between their centres |
| band_step_max_pct, span_min_pct | largest step between band centres, smallest span of a band over the rdac's range |
| phase_balance_err_pct | transient frequency of the band nearest 4.0 GHz at the rdac's high-frequency end (14 ns, last 8 ns), against eq. (11) of "A 167 uW 915 MHz Gain-Boosted LC VCO", section III.A, with the A-cell's f_c and the tank's L, C and R from the small-signal copies below |
| startup_margin | Gm-cell current (ids of the two M4) at the operating point of band 15 at the rdac's low-frequency end, over the least current at which a 30 mV kick grows, found by transient |
| startup_err_pct | that least current against the current at which eq. (17), section III.B, is met, interpolated between small-signal runs at bench feeds |
| acell_fc_ghz, acell_phase_deg | single-pole fit of the A-cell's gain between 1 and 8 GHz, and atan(f_osc / f_c) |
| cm_loop_gain | largest common-mode negative conductance of the core over the magnitude of the tank's common-mode admittance, 50 MHz to 30 GHz |
| pushing_mhz_per_v | frequency at vdd +1 % less that at -1 %, over 2 % of vdd, with the rdac at code 512 and vref from the bias block |
| drift_ppm_per_c, drift_span_pct | the same code at -40, 27 and 105 C with the corner's models, end to end per degree and the spread of the three |
| span_need_pct | band_step_max_pct plus twice drift_span_pct, to be held by span_min_pct (design review R5) |
| gblc_mw | supply current of the core alone at the operating point |
| cpu_s, cpu_STAGE_s | user and system time of the finished ngspice runs, in all and for each stage (bands with the rdac levels, operating, startup, fixed_code) |

The small-signal copies are one AC deck at the operating point: the core with its tank nodes held by sources in
differential and in common mode, the tank with its loads and no core fed by currents in both modes, and the whole
vco with the Gm-cell starved to 0.5 uA. The starved vco's admittance within 10 % of its resonance is fitted to a
parallel R, L and C, which are the paper's R_P || R_F / (1 + |A|), L and C_eff. They are used per tank node (L / 2
and 2C). The paper ignores the Gm devices' r_o, but M3 and M4 run with only 0.3 to 0.4 V across them, so their
output conductance, seen through the C1-C2 divider (read from the starved vco as v(gmo) / v(tank)), is added to R.
|A| in eq. (17) is the mid-band gain from the tank node to each Gm gate, weighted by that device's gm.

The start-up runs replace the bias block's feed to gblc by a bench current and start from a 30 mV differential
kick. The growth of the kick is read as the Hann-windowed amplitude from 15 % below to 5 % above the running
frequency over 3 to 8 ns and 18 to 23 ns. A run starts when that amplitude ends above 50 mV, or when it grows from
at least 3 mV in the first window. The least current is taken just above the highest current that does not start.
Both quaddivs run without a clock in these runs and put 6 to 15 mV on the tank 15 to 37 % above the running
frequency, while a kick near the threshold rings 1 to 9 % below it, so neither a bare peak detector nor a kick of
1 mV can be used (section 5, failure 17).

## 5 Failures met

1. **Common mode oscillated at 250 to 360 MHz, no differential start.** The first core had DC-coupled Gm gates and
   both shared tails, and ct was held only by a divider of two 51 kohm resistors. The tails were left with 0.09 to
   0.13 V and ran in triode, so the common mode saw low tail impedance and the floating ct gave it a slow loop. The
   Gm gates were AC-coupled with their own bias, which gives each tail 0.2 V, and ct was decoupled.
2. **Negative conductance too small (-1.3 to -1.9 mS against about 1.7 mS of tank loss).** The A-cell gain at 4 GHz
   was about 1 with 50 to 66 degrees of lag, because the large Gm devices loaded it. Once the gates were AC-coupled,
   the Gm devices were shrunk, and the A-cell got a differential load resistor that sets f_c.
3. **Band code had no effect.** The gate current of a closed band switch lifted its floating unit nodes until the
   switch stopped conducting. A 0.5 um pull-down on one node of each unit, driven by the same band bit, fixed it.
4. **Bands shifted down by about 8 % once the real dividers were used.** Each quaddiv clock input presents about
   96 fF, not the 15 fF first estimated. The fixed tank capacitor was reduced and the units were rescaled.
5. **Injection too weak with larger switches.** With 24 um and 48 um switches the first pulsegen driver no longer
   reached vdd, and the correction fell below that of 12 um.
6. **No start at slow with the tank at 0.30 V.** The small-signal ratio of core to tank conductance was 0.48 at
   slow (1.98 at tt). The self-biased A-cell fell to 0.30 mA with 57 degrees of lag, and M3 ran in triode with
   0.12 V across it, because the Gm output common mode was set one PMOS VSG below a 1.14 V supply (0.29 V). xm5 was
   moved to the NMOS side, which holds the Gm output near 0.5 V at every corner, the PMOS tail became the fixed one,
   the A-cell was widened, and Cc and R_F were doubled. The ratio rose to 1.47 at slow in a scratch AC deck with a
   50 uA bench feed (not kept), and the current was then raised for a margin of 2 (section 6).
7. **Common mode relaxed at about 100 MHz after the kick.** The wider A-cell has a common-mode gain of about 12,
   since its load resistor sits between the two outputs, and the tails at 0.17 V leave the Gm cell a common-mode
   transconductance of a few mS. With 1 pF on the centre tap the core's common-mode conductance (down to -7.7 mS
   near 1 GHz) exceeded the tank's, and both tank nodes swung together between 0.18 and 0.47 V. The centre tap now
   carries 10 pF, which keeps the tank's common-mode admittance above 17 mS from 0.25 to 5 GHz.
8. **Frequency 4.7 to 8.6 % above the phase-balance equation at tt and fast.** The A-cell's Miller capacitance
   reaches the tank through Cc, and it shrinks as the A-cell saturates, so the running oscillator saw less
   capacitance than the small-signal tank fit. At slow, with a smaller amplitude, the error was 1.1 %. Cross-coupled
   40 fF capacitors from each A-cell output to the opposite input cancel most of the Miller term. The error fell to
   2.0 to 3.1 %, at the cost of about 10 % of the A-cell's bandwidth, which the Gm current made up.
9. **Drift of -170 ppm/C at tt and -259 ppm/C at slow.** With the coil's temperature coefficient removed, the drift
   at slow was +22 ppm/C, so the coil sets it. The oscillator runs below the tank's resonance by an offset that
   follows R, and R falls as the coil's resistance rises. The A-cell's load resistor became rhigh (-0.23 %/C), which
   raises the A-cell's corner with temperature and shortens the offset again. The drift became -62, +6 and
   +40 ppm/C at tt, slow and fast in the bench of the 2.7 mA core.
10. **Varactor Q of 4.5 at its largest capacitance.** The 50 um varactor in 25 fingers of 2 um had a Q of 4.5 at tt
    (AC check, not kept). Five fingers of 10 um gave 6.5, two of 25 um gave 4.9 and one gave 3.0, so the varactor
    uses fingers of about 9 um.
11. **The start-up search found growth where there was none.** Both quaddivs run without a clock in the start-up
    runs and put about 8 mV on the tank near 4.45 GHz at tt, which a peak detector read as a start at every feed
    below the threshold. The growth is now read within 15 % of the running frequency, the kick is 30 mV, a growth
    counts only from a kick still above 3 mV, and the least current lies above the highest current that fails. At
    ff_passive_wcs the loaded tank's small-signal crossing fell at 2.65 GHz
    instead of near 3.4 GHz, which hid the oscillation from a window placed there, so the window now follows the
    running frequency.
12. **Enable moved the tank's common mode by -30 and +84 mV for about 80 ns.** In standby the A-cell inputs rose to
    vdd and the Gm outputs fell to 0 V, and en moved that charge through Cc and C2 onto the tank. The A-cells now
    have a header as well as a footer, and a 1 uA divider holds the A-cell inputs and the Gm output common mode near
    vdd/2 in standby. The PMOS tail still turns on before the NMOS Gm gates reach their bias, which lifts gmo to vdd
    for about 10 ns, and vref itself moves by about 20 mV when the bias block is enabled (section 6).
13. **Frequency crept up by 14 MHz over the first 60 ns.** The open units' plates floated near 0 V, and each negative
    swing forward-biased the switch junctions, so the plates charged slowly (0.014 to 0.072 V over 60 ns) and the open
    units lost capacitance. Band 7 at vtune 0.70 V from a stiff source ran at 3.9969 GHz at 2 ns and 4.0105 GHz at
    58 ns (scratch transient at tt, not kept). Both plates of each open unit are now held at vdd through 240 kohm
    from the inverted band bit. The same run then gave 3.9843 GHz at 2 ns, 3.9870 GHz at 14 ns and 3.9880 GHz from
    40 ns on, within 0.1 MHz of its final value from 40 ns, and band 7 moved 22.5 MHz lower, because the resistors
    and the held junctions add a little capacitance to each open unit.
14. **A-cell lag of 44.6 to 47.8 degrees against 40.** The A-cell's f_c was 4.15 GHz at tt and 3.75 GHz at slow,
    with a 0.73 kohm load, and a 0.59 kohm load (41.4 degrees at tt) had cost margin at slow. Near 45 degrees the
    start-up condition of section III.B varies little with f_c for a given A-cell, since the gain falls as f_c rises,
    so the load was lowered to 0.44 kohm (f_c 4.62 GHz at slow with the old A-cell, margin 1.97 by eq. (17)) and the
    A-cell was widened 1.25 times (36 to 45 um and 54 to 68 um), which adds only about 4 % to the capacitance on its
    output. The slow run of the oscillator bench then gave f_c 5.03 GHz, 39.4 degrees and a margin of 2.29.
15. **Start-up margin of 1.18 at ss, 1.14 V and -40 C.** The beta multiplier runs in weak inversion, so its current
    follows T / R and gave gblc 31 uA there, while the cold A-cell at ss carries only 0.18 mA. The Gm current fell
    to 1.44 mA against a least current of 1.22 mA by transient (hand run of the oscillator bench at slow_cold). gblc
    now takes most of its current from vref across rsil, whose +0.31 %/C cancels most of the T / R law (section
    1.2). The same run gave 2.29 mA running, 1.10 mA least and a margin of 2.08. The cost is 0.49 mA more Gm current
    at tt and 1.4 mA more at fast, where the margin was not needed.
16. **Enable moved the tank's common mode by 94 mV with the first falling-share branch.** Its switch sat at the
    drain, so in standby the follower's source fell to 0 V, and at enable its gate capacitance drew charge from the
    vref buffer's gate bfg. The tank, which follows vref, rose from 0.301 to 0.387 V and had not settled 100 ns
    after en (scratch copy of the enable run at tt with vref saved, not kept). With the switch at the foot the
    source stays near vref in standby, and the peak fell to 41.4 mV, but the common mode took 83.6 ns to come
    within 2 mV, because gblc's current now followed bfg while the buffer recovered vref. The follower's gate now
    takes bfg through 100 kohm and 1 pF, and the enable run gives 62.4 mV and 57.1 ns against 50.3 mV and 58.5 ns
    before the branch. Most of the remaining move is vref itself: the buffer sources only 12 uA, so the charge
    that the Gm outputs put on the centre tap's 10 pF through C2 while they swing to 1.18 V returns at about
    1 mV/ns.
17. **The start-up search found a start at every feed at ff_passive_wcs.** With a 50 nA feed the tank held a 15 mV
    tone at 4.00 GHz from 3 to 23 ns, inside the search's window of 15 % about band 15's running frequency
    (3.486 GHz) and above the 3 mV floor, so the search never bracketed the least current and the bench stopped.
    It is the tone of the two quaddivs running without a clock (failure 11). In the runs of the final cells at
    fast and at the four crossings, a kick near the threshold rang 1 to 9 % below the running frequency and the
    quaddivs' tone lay 15 to 37 % above it, so the window now reaches from 15 % below to 5 % above. A 15 mV tone
    at 4.0 GHz reads 1.2 mV in it about 3.486 GHz.

## 6 Results

### 6.1 Oscillator bench

The figures below come from `signoff sim signoff/ilcm.toml osc --corner CORNER` on the schematic, with
OSC_WORKERS=2. The six rows of the specification are met at all three corners. Each corner took 3.5 to 5.6 minutes
of wall time with two workers (tt 242 s, slow 207 s and fast 273 s, and 253 s, 269 s and 335 s with the same
figures after the change of failure 17, on a machine with a load near 5.6).

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| cover_lo_ghz | at most 3.90 | 3.577 | 3.381 | 3.729 |
| cover_hi_ghz | at least 4.10 | 4.464 | 4.375 | 4.528 |
| overlap_min_pct | at least 10 | 167 | 228 | 139 |
| phase_balance_err_pct | at most 5 | 0.22 | 2.21 | 2.07 |
| startup_err_pct | at most 25 | 4.7 | 4.2 | 15.0 |
| startup_margin | at least 2 | 7.21 | 2.27 | 18.5 |
| Gm current running, least (mA) | | 3.25, 0.45 | 2.48, 1.09 | 4.43, 0.24 |
| acell_fc_ghz, acell_phase_deg | 40 deg at most | 5.41, 37.0 | 5.03, 39.4 | 5.91, 34.4 |
| band_step_max_pct | 1.4 at tt | 1.25 | 1.43 | 1.11 |
| span_min_pct, span_need_pct | span at least need | 3.26, 2.46 | 4.75, 4.43 | 2.65, 1.21 |
| drift_ppm_per_c (drift_span_pct) | | -41.6 (0.60) | -103.7 (1.50) | +3.3 (0.05) |
| pushing_mhz_per_v | at most 20 | 243 | 403 | 191 |
| cm_loop_gain | at most 0.5 | 0.12 | 0.12 | 0.10 |
| amplitude_v (operating band) | | 1.28 | 0.87 | 1.54 |
| f_sim_ghz (operating band) | | 4.082 (7) | 4.128 (4) | 4.050 (10) |
| gblc_mw | 3.0 allotted at tt | 6.07 | 4.07 | 9.44 |
| vtune at codes 1023 and 0 (V) | | 0.448, 0.948 | 0.450, 0.948 | 0.446, 0.947 |

The start-up margin is taken in band 15 at the rdac's low-frequency end, the most lossy tank, since the coil's
series resistance weighs most at the lowest frequency. At fast the tank nodes swing to about -0.47 V, 0.77 V below
their DC, which forward-biases the switch and varactor junctions lightly at -40 C.

### 6.2 Span, LSB, enable and common mode

The varactor's span over the rdac's range holds the band step plus twice the temperature spread of section 6.1 in
every band at every corner (design review R5): span_min_pct against span_need_pct is 3.26 against 2.46 % at tt,
4.75 against 4.43 % at slow and 2.65 against 1.21 % at fast. At slow the drift grew from -73 to -104 ppm/C once
gblc took most of its current from the falling share (section 1.2), so the margin there is small. The LSB table and
the R1 table below were measured on the core before failures 13 to 15 and were not run again.

The largest DAC step in MHz comes from `python3 benches/vco_tune.py --corner CORNER --mode lsb` on the schematic:
the steepest slope of bands 0 and 15 over eleven vtune points between the rdac's ends, times the largest rdac step
found at its carries (0/1, 127/128 and on to 1022/1023). The table below gives the figures.

| corner | band 0 peak slope (MHz/V) | band 15 peak slope (MHz/V) | largest rdac step (mV) | lsb_max_mhz |
|---|---|---|---|---|
| tt | 556 | 303 | 0.585 | 0.325 |
| slow | 682 | 366 | 0.561 | 0.383 |
| fast | 505 | 276 | 0.622 | 0.314 |

The enable run (`python3 benches/vco_tune.py --corner tt --mode enable`, band 7, vtune 0.70 V from a bench source)
starts in standby, raises en at 5 ns with the bias block's en, kicks the tank by 2 mV at 25 ns and runs to 105 ns.
The tank's common mode, averaged over 1 ns, moves by at most 62.4 mV and stays within 2 mV of its final value from
57.1 ns after en. It settles at 0.293 V against 0.301 V in standby. A scratch copy of the run that also saved vref
showed the common mode following vref within 1 mV throughout (section 5, failure 16). The first design took about
300 ns to recover.

The case of design review R14 (ss, 1.14 V and -40 C, band 8, vtune 0.948 V through the rdac's output network, a
20 fC kick) starts in a scratch free run with the final cells: the differential amplitude reaches 0.93 V by 2.5 ns
and the frequency stays within 0.1 MHz of 3.7536 GHz from 14.5 ns.

R1 ran on three fixed-seed mismatch samples at tt (`python3 benches/vco_tune.py --corner tt --mode r1`, the kit's
mismatch sections of the MOS, resistor and capacitor libraries, seeds 1 to 3). The table below gives each sample.

| seed | common mode over differential amplitude at 300 ns (%) | tank phase (deg) | frequency (GHz) | differential amplitude (V) |
|---|---|---|---|---|
| 1 | 1.847 | 179.75 | 4.0138 | 1.117 |
| 2 | 1.849 | 179.88 | 4.0070 | 1.092 |
| 3 | 1.814 | 179.91 | 4.0140 | 1.052 |

The common mode stays under 1.85 % of the differential amplitude and the phase within 0.25 degrees of 180, against
5 % and 2 degrees.

### 6.3 Crossings

`make crossings-osc OSC_WORKERS=2` ran the oscillator bench once at each crossing of the specification's ranges, on
the schematic, with the figures below.

| figure | slow_cold | fast_hot_low | ss_passive_bcs |
|---|---|---|---|
| cover_lo_ghz, cover_hi_ghz | 3.440, 4.445 | 3.686, 4.521 | 3.653, 4.592 |
| overlap_min_pct | 204 | 234 | 322 |
| phase_balance_err_pct | 1.35 | 1.45 | 1.38 |
| startup_err_pct | 4.1 | 8.4 | 16.3 |
| startup_margin | 2.10 | 6.47 | 1.70 |
| Gm current running, least (mA) | 2.31, 1.10 | 4.00, 0.62 | 2.92, 1.72 |
| acell_fc_ghz, acell_phase_deg | 4.03, 45.7 | 7.36, 29.1 | 7.51, 28.8 |
| span_min_pct, span_need_pct | 4.09, 4.39 | 3.68, 1.53 | 5.02, 2.43 |
| pushing_mhz_per_v | 542 | 321 | 542 |
| cm_loop_gain | 0.07 | 0.13 | 0.11 |
| gblc_mw | 3.14 | 7.91 | 4.60 |

At ss_passive_bcs the A-cell load is 25 % under its typical value, so f_c rises to 7.5 GHz and the A-cell's gain
falls. The least Gm current rose from 1.33 mA on the 0.73 kohm load to 1.72 mA, and the margin fell from 2.14 to
1.70. At slow_cold the span no longer holds the band step plus twice the drift (4.09 against 4.39 %).

The first run at ff_passive_wcs stopped in the start-up search (section 5, failure 17). After the change of the
window, `python3 benches/osc_bench.py --corner ff_passive_wcs --jobs 2` gave the bands 3.486 to 4.370 GHz, an
overlap of 110 %, a phase-balance error of 2.70 %, a start-up margin of 16.8 (3.58 mA running, 0.21 mA least), a
start-up error of 21.1 %, f_c 4.54 GHz and 42.0 degrees, a span of 2.66 against 2.39 %, 150 MHz/V of pushing and
gblc at 8.33 mW. The three crossings of the table ran before that change, and their quaddiv tones lay 16 to 37 %
above the running frequency, outside both windows.

### 6.4 Supply pushing

The split below was measured on the cells of section 6.1 in a scratch copy of the bench's fixed-code run (band 7,
rdac at code 512, 6.5 ns from a 0.5 pC kick, frequency from 2.5 ns on, not kept). Each group of devices sits on its
own supply, and that supply alone is moved by +-1 %. gblc was split into its A-cells (header, footer, inverters,
R_F, load, neutralisation and the standby divider) and its Gm side (mirrors, both tails, xm5, the Gm cells). The
tank group includes the band pins, the rdac group its code pins.

| supply moved | tt (MHz/V) | slow (MHz/V) | fast (MHz/V) | what moves with it, tt |
|---|---|---|---|---|
| all | 240 | 396 | 191 | amplitude 1.209 to 1.247 V |
| gblc A-cells | 128 | 200 | 114 | A-cell current 1.60 to 1.78 mA (slow 0.94 to 1.05 mA) |
| gblc Gm side | 63 | 44 | 66 | Gm current 3.22 to 3.29 mA |
| quaddivs | 41 | 16 | 40 | nothing in gblc, their input capacitance |
| tank (band pins, open-unit hold) | 11 | 42 | 6 | the open units' junction bias |
| bias block | -19 | 28 | -35 | gblc's feed, Gm current +0.8 % |
| rdac | -2 | not run | not run | vtune by 0.04 mV |

vref and vtune move by under 0.3 mV over the 2 % step at every corner, so the references of R16 are no longer the
cause. The self-biased A-cell sits at its inverter threshold with about 0.15 V of overdrive on each device, so its
current rises by about 5.7 % for each 1 % of vdd. Its corner f_c and its input capacitance seen through Cc move
with it, and at 37 to 39 degrees of lag each degree moves the frequency by about 3 MHz (f / 2Q with Q near 11). The PMOS tail's current
follows vdd through its drain, since psrc is referred to vss.

The earlier attempts, all measured by the bench at tt, are listed below.

| attempt | change | pushing at tt |
|---|---|---|
| 1 | first core on the tank at vref, bench vref and vtune | 645 MHz/V |
| 2 | Miller neutralisation of the A-cells, 2.4 mA Gm current | 296 MHz/V |
| 3 | vref from the bias block and vtune from the rdac, 0.73 kohm A-cell load | 266 MHz/V |
| 4 | PMOS Gm tail at L = 0.5 um (560 um), for a higher output resistance; not kept | 228 MHz/V, with 12 % more amplitude |
| 5 | open band units held at vdd (failure 13), A-cell 1.25 times wider with a 0.44 kohm load (failure 14) | 247 MHz/V |
| 6 | gblc's current partly from vref across rsil (failure 15) | 243 MHz/V |

The later attempts, on the A-cell's supply, are listed below. Each ran the same scratch copy with a trial gblc at band 7,
the whole vdd moved by +-1 %, and the run lengths given. None was kept.

| attempt | change in gblc | tt (MHz/V) | slow (MHz/V) |
|---|---|---|---|
| 7 | header as a current source, gate on the Gm mirror's pbias (140 um, L 0.26 um) | not run | 973, the header falls out of saturation at 80 mV and the A-cell current drops to 0.64 mA |
| 8 | header held by a replica inverter (1/15) whose PMOS copy is compared with a mirror of ibias, one stage | 182 | 288 |
| 9 | attempt 8 with 1 um copies | not run | 281 |
| 10 | two stages, replica's NMOS copy against a PMOS reference from pbias | 168 | 266, out of regulation at -1 % |
| 11 | attempt 10 with the reference current taken from ibias on the regulated node, and a start-up pull-up | 170 | 49 |
| 12 | attempt 11 with 10 pF on the regulated node, 30 ns runs | 127 | not run |
| 13 | attempt 12 with a 0.3 pF Miller capacitor, 30 ns runs | 208 | not run |
| 14 | one low-gain stage (diode and 46 kohm load on the header gate), 22 ns runs | 186 | not run |
| 15 | attempt 14 with a 600 um header, a 200 kohm load and a lower reference, 14.5 ns runs | 141 | 391, out of regulation |

Attempt 11 holds the regulated node within 1.7 and 2.6 mV over the 2 % step at its operating point, but the
oscillation's RF current swings that node by 90 mV without a capacitor, and its loop had not settled within the
6.5 ns of the runs. With 10 pF the loop rang at about 125 MHz, and a slower loop rang at 60 MHz by 0.1 V. Where the
loop was stable, the header ran in triode with 20 to 50 mV across it, so its gate had little control and the vdd
step passed through its channel. At slow the header had no room left at vdd -1 %. A pass device in saturation
needs about 0.1 V, and the A-cell drew 15 to 35 % less current at slow with 1.10 to 1.05 V (attempts 11 and 7),
which costs A-cell lag and start-up margin
at slow (39.4 degrees and 2.27 now). Reaching 20 MHz/V would also need the Gm tail (44 to 63 MHz/V), the quaddivs'
share (16 to 41 MHz/V) and the open-unit hold at slow (42 MHz/V) to be removed.

### 6.5 Bench CPU

The CPU below was printed by the bench itself in `signoff sim signoff/ilcm.toml osc --corner CORNER`, with one
worker, on the cells of section 6.1 and with the same figures. Two corners ran at a time on a machine with a load
near 7 on its 8 cores, so a quiet core will give somewhat less.

| stage | runs | tt (s) | slow (s) | fast (s) |
|---|---|---|---|---|
| rdac levels and band table | 1 operating point, 32 runs of 6.5 ns | 359 | 251 | 390 |
| operating band | 14 ns run, 1 AC deck | 24 | 23 | 27 |
| start-up | 23 ns runs (7, 7 and 10), 5 AC decks | 164 | 147 | 259 |
| fixed code | 5 runs of 6.5 ns with the rdac | 101 | 86 | 90 |
| all | | 649 | 507 | 767 |

Five minutes a corner is not reached. The band table cannot be shortened without moving its figures: measured from
1.5 to 4.5 ns instead of from 2.5 to 6.5 ns, the band frequencies of the last CI run at tt fell by 480 to
1300 ppm (3 to 5 MHz), and its own window still lies 42 to 129 ppm below the last 2.5 ns of each run, because the
amplitude and with it the varactor's mean capacitance are still settling after the kick. The start-up search's
windows set what counts as growth, and its first four feeds guard the least current against a false start, so
neither was cut. About 85 % of each run's time goes to the PSP devices' evaluation (matrix load), so a different
solver would not help.

## 7 Open items

1. **Pushing (design review R16).** The bench gives 243, 403 and 191 MHz/V at tt, slow and fast against 20 MHz/V.
   Two thirds of it come from the A-cells' supply and most of the rest from the Gm tail and the quaddivs (section
   6.4). Neither a current-biased nor a regulated A-cell holds at 1.14 V, because the self-biased inverter has no
   headroom to give to a source or a pass device.

2. **Power.** gblc draws 6.07 mW at tt against its 3.0 mW allotment (4.07 mW at slow, 9.44 mW at fast). The margin
   of 2 at slow and at ss and -40 C is bought with Gm current at 1.14 V, and the falling share that gives it at
   -40 C also raises the current at fast, where the margin is 18.5.
3. **A-cell phase at -40 C.** The A-cell lags 37.0, 39.4 and 34.4 degrees at tt, slow and fast, but 45.7 degrees at
   ss and -40 C, where the rhigh load is 15 % higher and the starved inverter's output resistance is higher still,
   and 42.0 degrees at ff_passive_wcs, where the load is 25 % high. An rppd load would hold f_c there, but it would
   undo the drift correction of failure 9.
4. **vtune live range.** Its high end lay at 1.00 to 1.09 V against about 0.95 V (section 3, earlier core).
5. **DAC LSB (design review R4).** The largest step was 0.325, 0.383 and 0.314 MHz at tt, slow and fast against
   0.3 MHz (section 6.2, earlier core). The rdac's carry steps are 15 to 28 % above its mean step of 0.49 mV, and the
   varactor is sized by the span of R5.
6. **Enable (design review R17).** The tank's common mode moves by up to 62.4 mV and settles within 2 mV 57.1 ns after
   en at tt (section 6.2). The move is vref's: the Gm outputs swing to about 1.18 V while the PMOS tail turns on
   ahead of the NMOS side, C2 carries that charge onto the centre tap's 10 pF, and the vref buffer sources only
   12 uA to restore it.
7. **Crossings.** The start-up margin is 1.70 at ss_passive_bcs, where the A-cell's rhigh load is 25 % low. An
   A-cell load of rhigh and rppd in series would halve that spread, at half the temperature correction of failure 9
   (not tried). At slow_cold the span falls 0.30 % short of its need (section 6.3).

## 8 Tuning curves

doc/tuning_curves.png shows the frequency of every band against vtune at tt, slow and fast, with the DAC code on
the top axis and 32 x f_ref = 4.0 GHz marked. `make tuning-curves` draws the quaddiv layout, extracts it with
`signoff extract signoff/quaddiv.toml quaddiv` and runs `python3 benches/tuning_curves.py run --corner CORNER
--jobs 3` at each corner into build/tuning/tuning_CORNER.csv. `make tuning-plot` draws the PNG from those tables.
Every cell comes from cells/ except quaddiv, which is its extracted layout (build/extracted/quaddiv.spice), so both
quaddiv loads on the tank carry their wiring capacitance.

Each point is a run of the oscillator bench's band table (section 4): 6.5 ns from a 0.5 pC kick, the frequency
from 2.5 ns on, trap with a 5 ps maximum step, and vtune from a bench source through the rdac's output network. The
seven vtune levels are the rdac's outputs at codes 0, 171, 341, 512, 682, 853 and 1023, from its operating point at
the corner. A run that gives no frequency, or whose amplitude stays under 0.2 V in the window, stops the script with
its band and code, because a tank that does not oscillate still rings for a few ns after the kick.

The table below gives the figures of one run of `make tuning-curves` (22.7 minutes of wall, tt, slow and fast in
turn) on the extracted quaddiv. An earlier run of the same netlist gave the same tables to the last digit. The
lowest frequency is band 15 at code 0 and the highest is band 0 at code 1023 at every corner. The band given is the
one nearest 4.0 GHz at code 512 whose range holds 4.0 GHz. CPU is the user and system time of the corner's 112 free
runs and its rdac operating point, printed by the script. The runs used three workers while another job shared the
machine (load average 3 to 5 on 8 cores), so the wall times are longer than on a quiet machine.

| corner | vtune, codes 1023 to 0 (V) | lowest (GHz) | highest (GHz) | band at 4.0 GHz | its frequency at code 512 (GHz) | CPU (s) | wall (s) |
|---|---|---|---|---|---|---|---|
| tt | 0.448 to 0.948 | 3.543 | 4.389 | 6 | 4.004 | 1451 | 495 |
| slow | 0.450 to 0.948 | 3.375 | 4.315 | 4 | 3.980 | 1146 | 390 |
| fast | 0.446 to 0.947 | 3.693 | 4.459 | 9 | 3.991 | 1401 | 477 |

The extracted quaddiv lowers the bands against the schematic. A scratch check at tt with cells/quaddiv.sp (band 0
at code 1023 and band 15 at code 0, same runs, not kept) gave 4.460 and 3.573 GHz, within 5 MHz of the osc bench's
cover in section 6.1. The extracted netlist takes 1.6 % off the top band and 0.8 % off the bottom one, since its
wiring capacitance weighs most where the tank's own capacitance is least. The bands still reach from below 3.90 GHz
to above 4.10 GHz at every corner.
