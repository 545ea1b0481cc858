# Divider and lane clock notes

## 1 Design

The tank drives two copies of quaddiv, each AC-coupled with its own input bias. The lane copy feeds four cml2cmos
buffers that give clk0 (I), clk90 (Q), clk180 (Ib) and clk270 (Qb), each into 60 fF. The feedback copy, with one
cml2cmos on I and a passive copy of that buffer's input on Q, gives the 2 GHz CMOS clock ck to tspc16, which divides
it by 16 for div (125 MHz) and by 64 for cnt (31.25 MHz). The parent div32 holds the feedback path.

### 1.1 quaddiv

Two CML latches form a master-slave loop. Each has a clock pair, a data pair, a cross-coupled pair and 640 ohm rppd
loads. The master tracks while ckp is high and gives I, and the slave tracks while ckn is high and gives Q, 90
degrees later. Each tail mirrors the 70 uA diode current by 18 (1.26 mA at tt). The bias cell's beta multiplier
gives a current that falls at -40 C, and 70 uA is the least of the values tried that keeps 340 mV of output swing at
ss, 1.14 V and -40 C (section 4.1).

The clock pairs take the tank through 400 fF cap_cmim and sit on their own bias vb through 12 kohm rhigh, so the
tank's DC level never reaches the tails. vb comes from a small divider with a diode (13 uA at tt) and sits about
0.23 V under vdd, close to the data pairs' sources, so that the on clock device runs in triode with about 0.1 V across
it and the off device turns off. The cross-coupled pairs are as wide as the data pairs, which lets the latch divide
from 0.2 V differential peak at the slow corner. The clock pairs are 0.18 um long and the tails and their diode
0.5 um, because the kit's 2 nm length mismatch moves a 0.13 um device's current by about 2 % whatever its width.
en = 0 opens the vb divider and grounds the mirror gate, and the loads then pull all four outputs to vdd.

The input load of one copy at each tank node is given below. It was taken from the fundamental of the input current
in the quad bench (`signoff sim signoff/ilcm.toml quad --corner C --samples 0`, schematic), with the oscillator's
own amplitude on the tank at 4.0 GHz (section 4.1).

| corner | capacitance (fF) | parallel resistance (kohm) |
|---|---|---|
| tt | 97.1 | 9.5 |
| slow | 100.8 | 12.8 |
| fast | 95.1 | 8.8 |
| ss, 1.14 V, -40 C | 97.2 | 8.1 |

The two copies add about 0.20 pF to each tank node, against 0.19 pF for the DC-coupled divider that they replace.
The clock pairs were 0.13 um long in the first AC-coupled cell (82 fF a copy); the longer pairs of 1.1 cost 19 fF a
copy and cut their share of the quadrature error by about a third.

A noiseless transient can hold the divider in its symmetric state (ip = in) for tens of nanoseconds. Every bench
that contains a quaddiv must therefore start it with a small initial difference on ip and in.

### 1.2 cml2cmos

An NMOS pair under the divider's 0.8 V output common mode cannot pull its output near ground, so the buffer is
AC-coupled instead. inp passes a 100 fF cap_cmim to an inverter that is held at its own trip point by a 50 kohm rhigh
feedback resistor. A restoring inverter with the same P/N ratio follows through its own 100 fF and is held at its
own trip point by a second 50 kohm rhigh. The input inverter's trip point therefore never reaches the output, and
the duty no longer depends on how the two trip points drift apart at ss and -40 C. A NAND with en and a
4.9 um / 9.6 um output inverter follow, and the output PMOS is sized to centre the duty over the corners. The input
inverter's and restoring inverter's NMOS are 0.26 um long, where the kit's length mismatch hardly moves their
current near the trip point.

inn sees a second coupling capacitor into the gates of an equal inverter whose drains are tied to the rails, so
the complementary side draws no current. Each lane divider output drives one inp and one inn, so both are loaded
alike. At 2 GHz and tt an inp presents 27.7 fF with 5.3 kohm across it, and an inn 25.5 fF. en = 0 opens the foot switches and the NAND parks out low. The ibias pin only terminates the bias
line in the cell's diode.

### 1.3 tspc16

Six nine-transistor TSPC stages form a ripple chain, each dividing by two with its inverted output on its D input.
The first stage runs from a gated clock. Two TSPC flops clocked on ck's falling edge sample slip and delay it by one
cycle, and their NOR (hold) is high for exactly one ck cycle after each rising edge of slip. The gated clock is
NOR(ckb, hold). Because hold changes only while ck is low, the gated clock carries no runt pulse. One ck pulse is
therefore removed for each slip, and div moves 500 ps later.

rst pulls the first stage's x node low and opens its pull-up, and a small NMOS on every stage output pulls that
output low. The first stage stops at the next ck edge and the later stages see no clock, so div, cnt and every
stage output are held low with no static current. After rst falls, the first ck rising edge sets every stage at
once, and div rises one ripple delay after that edge. An edge that comes less than the clock insertion delay (about
0.1 ns) before rst's fall can also launch div, because the first stage sees ck through two gates.

The stages are dynamic. While ck is stopped in standby, rst must be held high, because the outputs otherwise float.

### 1.4 div32

The parent contains the feedback quaddiv, the I buffer (ck) and tspc16. qp carries a 36 fF cap_cmim in series with
1.2 kohm of rppd, the series form of a cml2cmos inp at 2 GHz, and qn a 25.5 fF cap_cmim like an inn. Both loads
come from the fundamental of a buffer's input current at tt. They replace a second buffer that drew 0.6 mW. The ibias_c2cd port that
fed that buffer is left open, so its bias output rests at vdd and carries no current.

## 2 Timing for the logic

The counter and buffer behaviour that the sequencer relies on is summarised below, from the runs of section 4.

| item | value |
|---|---|
| div while rst = 1 and ck runs | low (below 0.12 V) |
| ck edge that launches div's first rising edge after rst falls | the first ck rising edge after the fall |
| delay from that ck edge to div's rising edge | 0.48 ns (fast), 0.66 ns (tt), 0.93 ns (slow) |
| effect of one rising edge of slip | exactly one ck cycle removed, div 500 ps later |
| delay from a tank crossing to div's rising edge | 0.67 ns (fast), 0.89 ns (tt), 1.21 ns (slow) |

tspc16 must be held in reset through standby and wake, as 1.3 says. The wake timing of the buffers was measured on
the first cells only (about 4 ns to settle their self-bias) and has not been rerun on the cells of section 1.

## 3 Devices

The device counts below are MOS transistors, with the kit's resistors and capacitors listed apart.

| cell | MOS | resistors and capacitors |
|---|---|---|
| quaddiv | 20 | 4 rppd, 4 rhigh, 3 cap_cmim |
| cml2cmos | 15 | 3 rhigh, 3 cap_cmim |
| tspc16 | 90 | none |
| div32 | 125 | 5 rppd, 7 rhigh, 8 cap_cmim |

Every device carries junction areas from the kit's own formulas, and every internal net carries an estimated wire
capacitance. The gm/ID values in the device comments were read from tables/gmid_nmos_CORNER.csv at each device's
current density.

## 4 Results

Every figure in this section comes from the schematic.

### 4.1 Quad bench

The quad bench (`benches/quad.py`, bench quad in signoff/ilcm.toml) holds the lane quaddiv, its four cml2cmos with
60 fF of cap_cmim each and the bias cell with the loop deck's nodeset. A tank-like source drives it: two sine sources
at exactly 4.000 GHz, 180 degrees apart, each behind 1 kohm into the project's coil model with a capacitor that tunes
it, and the centre tap held at 0.30 V through 1 kohm. The divider therefore sees the coil and its tuning capacitance,
not a stiff source. It runs 40 ns with trap at a 5 ps maximum step and judges the last 5 ns. The lane clocks'
crossings of vdd/2 give each spacing from one lane's rising edge to the next lane's, and each lane's high time, both
averaged over the window. A window that drifts by more than 0.5 degrees, a lane period more than 1 % from 500 ps,
or a lane with missing edges stops the bench with an error.

The tank is driven at the oscillator's own amplitude, the oscillator bench's amplitude_v in its operating band
(doc/notes/vco.md, section 6.1, schematic). The oscillator bench printed no amplitude at the crossings, so each
crossing takes the figure of the main corner with its process. The bench sets its source from a ratio measured at
each corner and stops when the tank's differential peak lands more than 5 % from its target. Under signoff the
corner is found from the process, supply and temperature, so a row at slow with `at = {temp = -40}` takes the
slow_cold drive.

| corner | tank differential peak (V) | source peak per volt of tank peak |
|---|---|---|
| tt | 1.28 | 1.766 |
| slow, slow_cold, ss_passive_bcs | 0.87 | 2.06, 1.531, 2.06 |
| fast, fast_hot_low, ff_passive_wcs | 1.54 | 1.564, 2.063, 1.564 |

The vco itself is not used, because a free-running sample would not run at exactly 4.000 GHz.

The nominal figures of the final cells are given below. The main corners and the cold row come from
`signoff sim signoff/ilcm.toml quad --corner C --samples 0 -j 1` (the cold row is slow at -40 C), and the other
crossings from `python3 benches/quad.py --corner C`, all on the schematic.

| corner | quad_err_deg | duty min / max (%) | tail average / minimum (V) | tank peak, differential (mV) | quaddiv output peak (mV) | quaddiv (mW) | lane buffer with 60 fF (mW) |
|---|---|---|---|---|---|---|---|
| tt | 0.007 | 50.33 / 50.34 | 0.292 / 0.258 | 1280 | 571 | 2.87 | 0.60 |
| slow | 0.008 | 51.34 / 51.35 | 0.211 / 0.193 | 876 | 521 | 2.54 | 0.51 |
| fast | 0.002 | 49.19 / 49.19 | 0.370 / 0.326 | 1581 | 607 | 3.31 | 0.73 |
| slow_cold | 0.030 | 48.74 / 48.76 | 0.279 / 0.252 | 875 | 367 | 1.64 | 0.47 |
| fast_hot_low | 0.000 | 50.60 / 50.60 | 0.224 | 1534 | 656 | 3.67 | 0.59 |
| ss_passive_bcs | 0.000 | 51.61 / 51.61 | 0.207 | 867 | 554 | 3.06 | 0.48 |
| ff_passive_wcs | 0.362 | 48.77 / 49.03 | 0.347 | 1603 | 584 | 2.94 | 0.77 |

The tails sit near 0.2 V at the hot corners, where the 0.5 um tail devices are close to triode. A sample takes 16 to
21 s of CPU.

The mismatch figures come from `signoff sim signoff/ilcm.toml quad --corner tt --samples 30 -j 2` (fixed seeds
1 to 30), with the statistic of the specification's rows (mean plus three standard deviations).

| figure | mean | standard deviation | range | 3 sigma statistic | limit |
|---|---|---|---|---|---|
| quad_err_deg | 3.17 | 1.36 | 1.33 to 7.41 | 7.25 | 2.5 |
| duty_min_pct | 50.08 | 0.23 | 49.65 to 50.58 | 49.40 | 48 |
| duty_max_pct | 50.69 | 0.20 | 50.35 to 51.13 | 51.29 | 52 |

### 4.2 Divider chain

div_chain (`make div-chain CORNER=C`, `make crossings-divider`) drives both dividers, the lane buffers and tspc16
from the same kind of tank-like source (0.2 V on each tank node at tt, centre tap at 0.30 V) at 3.9, 4.0, 4.1 and
4.6 GHz, retuning the tank for each. Both dividers divided at every corner, crossing and frequency: div spans 32.00
tank cycles (32.003 to 32.007, the last digits from the cnt stages' load) and every lane clock spans 2.000. The only
exception is slow_cold at 4.6 GHz, where the lane buffers stop while both dividers still divide. The lane duty
cycles and the tails are given below.

| corner | lane duty at 3.9 / 4.0 / 4.1 GHz (%) | lane duty at 4.6 GHz (%) | tail at 4.0 GHz (V) | div32 (mW) |
|---|---|---|---|---|
| tt | 49.83 to 49.90 / 49.79 to 49.86 / 49.73 to 49.81 | 49.48 to 49.56 | 0.353 | 2.83 |
| slow | 50.87 to 50.96 / 50.94 to 51.04 / 51.05 to 51.14 | 52.50 to 52.60 | 0.272 | 2.52 |
| fast | 49.15 to 49.19 / 49.08 to 49.12 / 49.01 to 49.06 | 48.75 to 48.80 | 0.421 | 3.33 |
| slow_cold | 51.37 to 51.54 / 52.35 to 52.54 / 53.75 to 53.97 | lanes stop | 0.319 | 1.70 |
| fast_hot_low | 49.72 to 49.76 / 49.70 to 49.75 / 49.69 to 49.74 | 49.72 to 49.78 | 0.297 | 3.61 |
| ss_passive_bcs | 51.29 to 51.38 / 51.33 to 51.43 / 51.39 to 51.48 | 52.00 to 52.11 | 0.262 | 2.96 |
| ff_passive_wcs | 48.68 to 48.75 / 48.65 to 48.72 / 48.61 to 48.68 | 48.39 to 48.47 | 0.409 | 3.07 |

The table above is from the cells before section 1's last changes. On the final cells (70 uA bias, self-biased
restoring inverter, 9.6 um output PMOS), `make div-chain CORNER=C` gave the figures below, still at 0.2 V a tank
node. Both dividers divided at every frequency, with div spanning 32.009 to 32.016 tank cycles and every lane clock
2.000.

| corner | lane duty at 3.9 / 4.0 / 4.1 GHz (%) | lane duty at 4.6 GHz (%) | tail at 4.0 GHz (V) | div32 (mW) |
|---|---|---|---|---|
| tt | 50.83 to 50.90 / 50.86 to 50.89 / 50.87 to 50.90 | 50.87 to 50.91 | 0.290 | 3.56 |
| slow | 51.55 to 51.60 / 51.55 to 51.61 / 51.55 to 51.61 | 51.63 to 51.72 | 0.208 | 3.13 |
| fast | 50.15 to 50.18 / 50.12 to 50.16 / 50.10 to 50.13 | 50.02 to 50.06 | 0.366 | 4.16 |

At slow_cold the deck's operating point now fails (gmin and source stepping, then a transient operating point that
had not finished after 11 minutes of CPU, nor after 8 minutes without the raised iteration counts), and the earlier cells of section 1 fail there too, in the bias cell's
bandgap (xbias.xq1, timestep too small). A hand copy of the quad bench at 4.6 GHz (tank capacitance 0.313 pF, the
amplitude check off, 954 mV of differential tank peak) gave lane periods of 434.8 ps and duty 49.23 to 49.25 % at
slow_cold, so the lane buffers run at 4.6 GHz there.

The delays along the feedback path at 4.0 GHz are given below, from the earlier cells. On the final cells the
tank-to-div delay is 867 ps at tt and 1189 ps at slow, and the buffer's share 169 and 230 ps.

| corner | tank crossing to I (ps) | I crossing to ck (ps) | ck to div (ps) | tank crossing to div (ps) |
|---|---|---|---|---|
| tt | 70 | 183 | 636 | 890 |
| slow | 74 | 241 | 892 | 1208 |
| fast | 68 | 136 | 462 | 666 |
| slow_cold | 85 | 280 | 860 | 1225 |

### 4.3 Counter reset and slip

r9_tspc_reset (`make r9-corners`) drives two counters from a 2 GHz CMOS clock with 40 ps edges behind 100 ohm.

| figure | fast | tt | slow |
|---|---|---|---|
| r9_div_low | 1 | 1 | 1 |
| r9_ck_cycles (rst falling in a ck high and a ck low phase) | 1 | 1 | 1 |
| slip_cycles (slip rising before a ck fall and mid-way through ck low) | 1.000 | 1.000 | 1.000 |
| tspc16 power (mW) | 0.25 | 0.22 | 0.19 |

### 4.4 Power at tt

The power of each block at tt is compared with its allotment below.

| block | power (mW) | allotment (mW) | run |
|---|---|---|---|
| quaddiv, each | 2.87 | 2.5 | quad at tt |
| lane cml2cmos with 60 fF, each | 0.60 | 1.3 | quad at tt |
| feedback cml2cmos and tspc16 (div32 less its quaddiv's 2.86 mW) | 0.69 | 0.8 | div_chain at 4.0 GHz, tt |

The 70 uA bias of section 1.1 adds 0.72 mW to each quaddiv, 1.43 mW for the two, and the bias cell's two mirrors
add 0.05 mW, so the IP draws about 1.5 mW more at tt than with the 50 uA bias. Each quaddiv is then 0.37 mW over its
allotment.

## 5 Failures and fixes

The first quaddiv, with 8 um data and cross-coupled pairs and tails 16 times the diode, gave only 0.13 V
single-ended swing at tt. The tails sat at 0.14 V in triode and the data pairs could not steer fully. Doubling the
data pairs and raising the tails to 24 times the diode gave 0.58 V.

The DC-coupled quaddiv left its tails at 0.11 to 0.17 V under the tank's 0.6 V common mode, and raising the clock
common mode alone did not help. The AC-coupled cell fixed it, but its first sizing (0.9 mA a latch, 640 ohm, 16 um
cross-coupled pairs) stayed in its symmetric state with a 0.24 V differential tank at tt and at 0.26 V at slow.
Cross-coupled pairs as wide as the data pairs made it divide from 0.20 V at slow and raised the slow tail to
0.27 V. A higher vb did not help, because the tail then follows the data pairs' sources rather than vb.

The first AC-coupled buffer ran its input inverters from a foot that mirrored ibias by 8. Tuned to 49.9 % duty at
tt, it gave 39 % at ss, 1.14 V, -40 C, because the foot sat in deep triode and starved the inverters. Plain foot
switches fixed it. With the smaller swing of the AC-coupled quaddiv, the NAND's stack then skewed the duty by 2.5 %
across the corners, which a wider NAND PMOS (6 um) flattened.

Quadrature error over mismatch is the row that is still missed. The attempts, each judged by the 30-sample run of
4.1, are listed below.

| attempt | change | quad_err_deg, 3 sigma | duty_low / duty_high, 3 sigma (%) |
|---|---|---|---|
| 1 | first AC-coupled quaddiv and the earlier buffer | 8.87 | 48.09 / 51.24 |
| 2 | tails and their diode 0.5 um long, clock pairs 0.18 um | 8.34 | 48.32 / 51.46 |
| 3 | buffer NMOS 0.26 um in the input and restoring inverters, both larger | 7.29 | 48.21 / 50.97 |
| 4 | gate-only load on inn, restoring inverter at the input ratio, duty centred | 6.98 | 48.54 / 50.90 |
| 4, rerun | the same cells with the bias cell that now gives vref | 7.06 | 48.51 / 51.22 |
| 5 | bench at the oscillator's amplitude, restoring inverter AC-coupled and self-biased, 70 uA bias, 9.6 um output PMOS | 7.25 | 49.40 / 51.29 |
| 6 | differential first stage (NMOS pair at 0.26 um into a PMOS mirror at 0.26 um, both inputs AC-coupled and self-biased), restoring inverter, output driver, no NAND | 4.87 | 47.92 / 49.46 |
| 7 | attempt 6 with a 4 um pair and a mirror of 2.9, restoring and output PMOS 0.18 um at one ratio, output NMOS 0.26 um | 4.34 | 48.76 / 49.94 |

Attempt 5 moved the drive from 0.2 V a tank node to the oscillator's amplitude (section 4.1). On the cells of
attempt 4 that drive alone gave 7.42 degrees and a duty low side of 47.87 % at tt (Design review, section 3, R23),
so the weak drive had hidden a duty miss. The self-biased restoring inverter and the output PMOS of attempt 5 bring
the duty back inside 48 to 52 % at every corner and over mismatch, but the quadrature error hardly moves.

Attempts 6 and 7 come from `signoff sim signoff/ilcm.toml quad --corner tt --samples 30 -j 3` on the schematic, with the
candidate cell in place of cells/cml2cmos.sp. Attempt 6 cut the quadrature error by a third, but its duty sat 1.3 % low
at tt and each lane buffer drew 0.755 mW. Attempt 7 met every duty row, and `signoff sim signoff/ilcm.toml quad
--corner slow,fast --samples 0 -j 3` gave 48.96 % at slow, 49.19 % at fast and 48.46 to 48.65 % at ss, 1.14 V, -40 C,
with 422 mV of quaddiv swing there. Its lane buffer draws 0.683 mW at tt, 0.08 mW more than before, and
`python3 benches/buffer_spread.py --samples 30` gives 1.43 and 1.17 ps. With `--only`, the pair, the mirror, the
restoring NMOS and the output PMOS each give 0.4 to 0.75 ps, so no single device sets the spread any more. Each
buffer input presents about 10 fF at 2 GHz against 27.7 fF before (hand deck, not kept). Attempt 7 is not in the cells of this tree,
because the loop, model and spur benches, which carry the same buffer in the divider path, have not run on it, and
div32's passive loads on qp and qn, which copy the present buffer's input, would have to be refitted with it.

The buffer's own spread was then taken with `python3 benches/buffer_spread.py --samples 30` (tt, schematic, seeds
1 to 30), which drives two buffers of opposite polarity through 640 ohm from a 0.18 V sine at 2 GHz into 60 fF of
cap_cmim. With `--only DEVICE` every other MOS has its mismatch switched off. The final cell's figures are given
below, as the standard deviation of the rising edge's delay for each of the two buffers.

| mismatch on | delay spread (ps) |
|---|---|
| every device | 1.95, 1.63 |
| xp1 (input PMOS, 0.13 um) | 1.02, 0.83 |
| xp5 (restoring PMOS, 0.13 um) | 1.12, 0.99 |
| xp10 (output PMOS, 0.13 um) | 1.00, 0.88 |
| xn1 (input NMOS, 0.26 um) | 0.59, 0.46 |
| xn8 (NAND NMOS, 0.13 um) | 0.53, 0.52 |
| xn5 (restoring NMOS, 0.26 um) | 0.20, 0.17 |
| no MOS (resistors and capacitors only) | 0.12, 0.16 |

The nominal delay is 212 ps. The three PMOS at 0.13 um set most of the spread, through the kit's 2 nm length
mismatch, which a wider device does not average. The sizing trials below ran in an earlier hand form of the same
deck with ideal 60 fF loads and no wire capacitance, where the final cell gave 219 ps and 1.97, 1.61 ps. None was
kept.

| trial | change from the cell named | delay (ps) | delay spread (ps) | outcome |
|---|---|---|---|---|
| b1 | attempt 5 with the AC-coupled stage, input PMOS 17.6 um / 0.26 um | 250 | 2.05, 1.70 | xp1's share fell from 1.05 to 0.47 ps, duty 46.9 and 44.4 % at slow_cold |
| b2 | b1, restoring PMOS 13 um / 0.26 um | 296 | 1.88, 1.69 | duty 61.9 and 36.4 % at slow_cold |
| b3 | b2, output PMOS 13 um / 0.26 um | 335 | 1.90, 1.61 | duty 46.7 % at tt |
| a3 | every inverter at about 4x area, 0.26 um | 357 | 3.94, 3.62 | duty 60.9 % at tt |
| c1 | input inverter twice as wide at its lengths | 205 | 1.92, 1.56 | 0.78 mW a buffer |
| c2 | c1, restoring inverter twice as wide, NAND 1.5x | 202 | 1.81, 1.49 | 0.89 mW a buffer |
| e1 | final cell, output PMOS 16 um / 0.26 um, NAND NMOS 4.4 um / 0.26 um | 269 | 1.86, 1.35 | |
| e2 | e1, restoring PMOS 13 um / 0.26 um | 312 | 1.61, 1.27 | |
| e3 | e2, input PMOS 17.6 um / 0.26 um | 341 | 1.55, 1.24 | quad bench: lanes stop at slow_cold |

A PMOS at 0.26 um needs 1.6 times the width of one at 0.13 um for the same current, so its gate area triples and the
stage before it slows. Each trial therefore traded most of its lower mismatch for a longer delay, and the best,
e3, cut the spread by only a fifth before the lanes stopped at slow_cold. Reaching 0.7 ps a path needs both fewer
stages at 0.13 um and less delay, for example a differential converter whose edge is set by NMOS at 0.26 um, which
the kit's tables show carry 1.9 times the current of 0.13 um NMOS (tables/gmid_nmos_tt.csv, 0.6 V). That has not
been tried.

Runs with mismatch switched off device by device (mm_ok = 0, eight seeds) showed where the error comes from. The
buffers of attempt 3 give about 1.5 ps of delay spread a lane (1.9 ps before it), from the kit's 2 nm length mismatch
(about 2 % of a 0.13 um device's current whatever its width) over some 200 ps of buffer delay, and from the input
inverter, which senses one side of a 0.17 V signal whose slope is only 2.4 V/ns. The quaddiv gives about 0.9
degrees rms of spacing error, most of it from its clock pairs and tails. Three further changes gave nothing. Doubling the
buffer's devices cut its spread to 1.2 ps but loaded the quaddiv so far that its swing fell to 145 mV and it no
longer toggled at 4.6 GHz at slow. Cross-coupling the two input inverters slowed the buffer and left the spread at
1.4 ps. Output and restoring PMOS 0.2 um long gave 1.5 ps at 40 ps more delay. Meeting 2.5 degrees needs about
0.75 degrees rms of spacing error, so roughly 0.5 ps a lane in the buffers and half the quaddiv's present share,
which these devices reach only with input devices several times larger than the quaddiv can drive at 2.5 mW.

At slow_cold the lane duty was 56.1 % with a restoring inverter sized to centre the duty at tt, because the input
inverter's gain falls there and the two trip points drifted apart. Giving the restoring inverter the input
inverter's P/N ratio brought it to 52.7 % at 4.0 GHz in the quad bench (52.4 % with the present bias cell), still
over 52 %. A longer input PMOS made every corner worse.

The quaddiv's swing fell to 247 mV at slow_cold because its 50 uA bias comes from the beta multiplier, whose
current falls at -40 C. At the oscillator's amplitude the swing there was 318 mV with 60 uA and 367 mV with 70 uA
(hand runs of the quad bench at slow_cold), so the bias is 70 uA. With the larger swing the earlier buffer's duty
fell to 47.87 % at fast and 48.63 % at slow_cold, and the AC-coupled restoring inverter moved the whole spread
lower (47.19 % at slow_cold, 48.46 % at fast). NAND NMOS 0.26 um long overshot to 52.8 to 55.3 %, and an output
NMOS 0.26 um long alone to 51.0 to 56.9 %, because the 0.26 um NMOS gains the most current at 105 C. A 9.6 um
output PMOS at 0.13 um, the final choice, gives 48.74 to 51.61 % over all seven corners.

The div_chain operating point at slow_cold failed with ngspice's default iteration and gmin-step counts, so the deck
sets itl1 = 400 and gminsteps = 20. With the bias cell that gives vref it failed again while the initial condition
held I at fixed voltages, so the kick is now taken 0.3 V under vdd, where the divider sits.

The second Q buffer of div32 drew 0.6 mW for nothing and put the feedback path at 1.45 mW. The passive copy of its
input load, and the gate-only inn load in every buffer, bring it to 0.68 mW.

In tspc16, the first reset held x1 low against the first stage's PMOS pull-up, which drew 100 uA in div32 while rst
was high and ck was stopped. A PMOS in series with that pull-up, gated by rst, removed the fight.

The first div_chain traced div's edge back by one ck period and gave 139 ps for tspc16. The ripple delay is longer
than one ck cycle, so the deck now steps back through each stage output and takes I's rising crossing only. Counting
ck edges up to div's rising edge gave 2 at tt and slow but 1 at fast, so r9_ck_cycles now counts up to the edge that
launches div. Comparing adjacent div periods gave slip_cycles of 0.993 to 0.996, because the two cnt stages load div
differently in each of their four states, so the deck compares div edges four periods apart.

## 6 Planted fault

Once the benches took the extracted quaddiv, a schematic patch no longer reached what they simulate, and this fault
became tests/faults/quaddiv_short_load.patch, which draws the latch cell's o_p load at 3.6 um in layout/quaddiv.py.
On a patched copy the quad bench gave 8.45 deg at tt with no mismatch (`signoff sim signoff/ilcm.toml quad --corner
tt --samples 0`, first drawing). The schematic patch before it,
tests/faults/quaddiv_qp_load.patch, gave the load resistor on qp the 3.6 um length of the first cell (500 ohm
against 640 ohm on qn). With the patch, quad bench runs on a patched copy (`signoff sim signoff/ilcm.toml quad --corner tt,slow,fast
--samples 0`) gave quad_err_deg 4.75 at tt, 9.06 at slow and 3.62 at fast, so the row quad_error_corners fails at
every corner, and duty_high_corners fails at slow (52.22 %).
The same row passes at every corner without the patch (4.1). `signoff run --only faults` was stopped unfinished,
because its clean run also started the 150-minute loop bench.

On the cells of section 1 at the oscillator's amplitude, the patch applies to a copy (`patch -p1 --dry-run`, then
`patch -p1`), and `python3 benches/quad.py --corner tt` on that copy gave quad_err_deg 3.94 with duty 50.13 to
50.40 %, so quad_error_corners still fails at tt. The slow and fast corners were not rerun with the patch.

## 7 Open items

quad_error is missed at 7.25 degrees (section 5, attempt 5), against 2.5. The lane buffers' delay spread, about
2 ps a lane, sets it, and the PMOS at 0.13 um in the input, restoring and output stages give most of it. With the
mismatch of every cml2cmos MOS switched off in a copy (`signoff sim signoff/ilcm.toml quad --corner tt --samples 30
-j 2`, schematic), the quaddiv alone gave 2.14 degrees (mean 0.86, standard deviation 0.43, 0.22 to 1.67) and duty
50.24 to 50.47 %, so the buffers can add little to it. The quaddiv's pairs have not been made longer,
because that loads the tank. Every figure is on the schematic only, as quaddiv is not drawn yet.

Each quaddiv draws 2.87 mW at tt against its 2.5 mW allotment (section 4.4), the price of the 340 mV swing at
ss, 1.14 V and -40 C.

The quad bench's drive ratios were fitted to the schematic divider's input load. On the extracted quaddiv the tank
peaked 7 % high at fast (1651 mV against 1540 mV) and 6 % high at ss, 1.14 V and -40 C, over the bench's 5 %
tolerance, in the CI run of 2026-12-23 on commit 957596d. Each ratio is now the schematic's scaled by the peak that
run printed, and by hand the tank peaked at 1281, 871 and 1544 mV at tt, slow and fast.
