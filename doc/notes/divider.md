# Divider and lane clock notes

## 1 Design

The tank drives two copies of quaddiv, each AC-coupled with its own input bias. The lane copy feeds four cml2cmos
buffers that give clk0 (I), clk90 (Q), clk180 (Ib) and clk270 (Qb), each into 60 fF. The feedback copy, with one
cml2cmos on I and a passive copy of that buffer's input on Q, gives the 2 GHz CMOS clock ck to tspc16, which divides
it by 16 for div (125 MHz) and by 64 for cnt (31.25 MHz). The parent div32 holds the feedback path.

### 1.1 quaddiv

Two CML latches form a master-slave loop. Each has a clock pair, a data pair, a cross-coupled pair and 640 ohm rppd
loads. The master tracks while ckp is high and gives I, and the slave tracks while ckn is high and gives Q, 90
degrees later. Each tail mirrors the 50 uA diode current by 18 (0.9 mA).

The clock pairs take the tank through 400 fF cap_cmim and sit on their own bias vb through 12 kohm rhigh, so the
tank's DC level never reaches the tails. vb comes from a small divider with a diode (13 uA at tt) and sits about
0.23 V under vdd, close to the data pairs' sources, so that the on clock device runs in triode with about 0.1 V across
it and the off device turns off. The cross-coupled pairs are as wide as the data pairs, which lets the latch divide
from 0.2 V differential peak at the slow corner. The clock pairs are 0.18 um long and the tails and their diode
0.5 um, because the kit's 2 nm length mismatch moves a 0.13 um device's current by about 2 % whatever its width.
en = 0 opens the vb divider and grounds the mirror gate, and the loads then pull all four outputs to vdd.

The input load of one copy at each tank node is given below. It was taken from the fundamental of the input current
in the quad bench (`python3 benches/quad.py --corner C`, schematic), with 0.2 V peak on each tank node at 4.0 GHz.

| corner | capacitance (fF) | parallel resistance (kohm) |
|---|---|---|
| tt | 100.9 | 17.1 |
| slow | 100.6 | 34.6 |
| fast | 102.0 | 14.0 |

The two copies add about 0.20 pF to each tank node, against 0.19 pF for the DC-coupled divider that they replace.
The clock pairs were 0.13 um long in the first AC-coupled cell (82 fF a copy); the longer pairs of 1.1 cost 19 fF a
copy and cut their share of the quadrature error by about a third.

A noiseless transient can hold the divider in its symmetric state (ip = in) for tens of nanoseconds. Every bench
that contains a quaddiv must therefore start it with a small initial difference on ip and in.

### 1.2 cml2cmos

An NMOS pair under the divider's 0.9 V output common mode cannot pull its output below about 0.7 V, so the buffer is
AC-coupled instead. inp passes a 100 fF cap_cmim to an inverter that is held at its own trip point by a 50 kohm rhigh
feedback resistor. A restoring inverter with the same P/N ratio follows, so that the two trip points track at ss and
-40 C, and then a NAND with en and a 4.9 um / 8 um output inverter. The input inverter's and restoring inverter's
NMOS are 0.26 um long, where the kit's length mismatch hardly moves their current near the trip point.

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
| cml2cmos | 15 | 2 rhigh, 2 cap_cmim |
| tspc16 | 90 | none |
| div32 | 125 | 5 rppd, 6 rhigh, 7 cap_cmim |

Every device carries junction areas from the kit's own formulas, and every internal net carries an estimated wire
capacitance. The gm/ID values in the device comments were read from tables/gmid_nmos_CORNER.csv at each device's
current density.

## 4 Results

Every figure in this section comes from the schematic.

### 4.1 Quad bench

The quad bench (`benches/quad.py`, bench quad in signoff/ilcm.toml) holds the lane quaddiv, its four cml2cmos with
60 fF of cap_cmim each and the bias cell with the loop deck's nodeset. A tank-like source drives it: two sine sources
at exactly 4.000 GHz, 180 degrees apart, each behind 1 kohm into the project's coil model with a capacitor that tunes
it, and the centre tap held at 0.30 V through 1 kohm. The source peak gives 0.2 V on each tank node at tt. It runs
40 ns with trap at a 5 ps maximum step and judges the last 5 ns. The lane clocks' crossings of vdd/2 give each
spacing from one lane's rising edge to the next lane's, and each lane's high time, both averaged over the window. A
window that drifts by more than 0.5 degrees, a lane period more than 1 % from 500 ps, or a lane with missing edges
stops the bench with an error.

The vco itself is not used, because its bands are being retuned for the lower tank DC, the oscillator on main does
not start at slow within 30 ns, and a free-running sample would not run at exactly 4.000 GHz. A vco-driven sample was
not run, so its CPU time is not known.

The nominal figures are given below, from `python3 benches/quad.py --corner C` (the same results as
`signoff sim signoff/ilcm.toml quad --corner tt,slow,fast --samples 0` at the three corners).

| corner | quad_err_deg | duty min / max (%) | tail average / minimum (V) | tank peak, differential (mV) | quaddiv output peak (mV) | quaddiv (mW) | lane buffer with 60 fF (mW) |
|---|---|---|---|---|---|---|---|
| tt | 0.012 | 49.82 / 49.83 | 0.353 / 0.347 | 404 | 361 | 2.15 | 0.60 |
| slow | 0.022 | 51.00 / 51.00 | 0.272 / 0.268 | 341 | 341 | 1.97 | 0.50 |
| fast | 0.004 | 49.09 / 49.09 | 0.421 / 0.415 | 481 | 396 | 2.47 | 0.75 |
| slow_cold | 0.126 | 52.35 / 52.40 | 0.320 / 0.307 | 470 | 247 | 1.22 | 0.43 |
| fast_hot_low | 0.000 | 49.71 / 49.71 | 0.297 / 0.291 | 338 | 439 | 2.92 | 0.60 |
| ss_passive_bcs | 0.000 | 51.36 / 51.36 | 0.262 / 0.258 | 337 | 379 | 2.41 | 0.47 |
| ff_passive_wcs | 0.071 | 48.66 / 48.67 | 0.409 / 0.401 | 479 | 384 | 2.22 | 0.79 |

At tt the same run at a 2.5 ps maximum step gave quad_err_deg 0.013 and duty 49.81 %, on the bias cell before its
reference output was added (0.012 and 49.81 % at 5 ps on that cell).

The mismatch figures come from `signoff sim signoff/ilcm.toml quad --corner tt --samples 30 -j 2` (fixed seeds
1 to 30), with the statistic of the specification's rows (mean plus three standard deviations).

| figure | mean | standard deviation | range | 3 sigma statistic | limit |
|---|---|---|---|---|---|
| quad_err_deg | 3.16 | 1.30 | 1.22 to 6.55 | 7.06 | 2.5 |
| duty_min_pct | 49.36 | 0.28 | 48.55 to 49.95 | 48.51 | 48 |
| duty_max_pct | 50.25 | 0.32 | 49.67 to 51.06 | 51.22 | 52 |

A sample takes 15 to 25 s of CPU.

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

The delays along the feedback path at 4.0 GHz are given below.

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
| quaddiv, each | 2.15 | 2.5 | quad at tt |
| lane cml2cmos with 60 fF, each | 0.60 | 1.3 | quad at tt |
| feedback cml2cmos and tspc16 (div32 less the lane quaddiv's 2.15 mW) | 0.68 | 0.8 | div_chain at 4.0 GHz, tt |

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

tests/faults/quaddiv_qp_load.patch gives the load resistor on qp the 3.6 um length of the first cell (500 ohm
against 640 ohm on qn). With the patch, quad bench runs on a patched copy (`signoff sim signoff/ilcm.toml quad --corner tt,slow,fast
--samples 0`) gave quad_err_deg 4.75 at tt, 9.06 at slow and 3.62 at fast, so the row quad_error_corners fails at
every corner, and duty_high_corners fails at slow (52.22 %).
The same row passes at every corner without the patch (4.1). `signoff run --only faults` was stopped unfinished,
because its clean run also started the 150-minute loop bench.

## 7 Open items

quad_error is missed at 7.06 degrees (section 5). The lane duty at slow_cold is 52.4 % at 4.0 GHz in the quad bench
and 54.0 % at 4.1 GHz in div_chain, and the lane buffers stop at 4.6 GHz there. The quaddiv draws only 1.2 mW at
slow_cold against 1.97 mW at slow, so the bias cell gives it about 31 uA, and its swing falls to 247 mV. The figures
are on the schematic only, as quaddiv is not drawn yet.
