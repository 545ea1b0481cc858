# Timing blocks: dtc and bbpd

## 1 Design

dtc and bbpd sit on the reference side of the loop. dtc delays each rising edge of ref by a code-set amount to give
refd, and bbpd samples div on the rising edge of refd. pulsegen, which takes the same reference edge, is described
with the injection pair in the injection notes. Every figure below comes from schematic simulation with the kit
models, junction areas and estimated wire loads, with no device noise in any transient and no mismatch.

### 1.1 dtc

The DTC is a chain of five equal RC cells. Each cell is an inverter (4 µm / 4 µm) that drives a 1.7 kohm rppd into
a node loaded by NMOS capacitors, and a follower inverter (1 µm / 2 µm) that regenerates the edge for the next cell.
An input pair of inverters buffers ref, and a set-reset output stage gives refd. Every node falls on the rising edge
of ref, so a load whose source and drain sit on a low line stays inverted down to its threshold, past the follower's
trip point, while a load on a high line shows only its overlap and depletion capacitance.

The code is binary-weighted across the cells. The fine cell holds eight groups of 1 to 128 unit loads for dtc0 to
dtc7. The bit8 cell holds 256 units for dtc8, and the cells bit9a and bit9b hold 256 units each for dtc9. The last
cell is a replica whose 256 units are always off. It gives bit9b the same follower load as every other cell, so the
delay that a slow edge adds to the next cell is the same at every carry. Because every cell is the same circuit, 256
units on one node equal 256 units on another, and a carry steps by one unit like any other code.

Every line that switches a group is built from identical slices, each of one unit load and one driver inverter of
0.15 µm / 0.15 µm, through m= on the kit devices, and its wire load is 0.05 fF a slice. The loads' channel charge
bounces each line a little as its node falls, which raises the load's capacitance. Equal slices bounce alike, so the
binary weights hold. dtc9 has one line for each of its two cells, because a shared line carries the bounce of bit9a
into bit9b.

The resistors are rppd because its spread between the corners and the crossings is small. In an early version
with rhigh, the unit step was 14 % lower at slow than at fast although the resistance was 19 % higher, so a load
gives less delay at slow. With rppd this offsets most of the resistance's rise, and the unit step stays between
0.73 and 0.85 ps on average over the three corners.

The DTC holds no code register. The logic registers dtc[9:0] on the falling edge of ref (rtl/ilcm_ctrl.sv), after
the edge has left the line, and the code then has the whole low half of ref to settle. A code change under a rising
edge gives a delay that belongs to neither code (section 4.3). The output stage sets refd on the replica's rising
edge while the buffered ref (refa) is high and clears it with refa, so a glitch of the line while ref is low, when
the code changes, never reaches the detector.

### 1.2 bbpd

div is split into a true (pass gate) and a complement (inverter) input of matched delay. A StrongARM sense
amplifier clocked by refd compares them. Two equal inverters buffer its outputs into a NOR set-reset latch, which
holds the decision on early until the next rising edge of refd. early is 1 when div was high at the rising edge of
refd.

div swings rail to rail during the evaluation, so the input device on the losing side turns off. An NMOS between
the two side nodes, with its gate at vdd, keeps a path from both sides to the tail, so the latch regenerates to the
rails whatever the input does after the decision. The buffers keep the latch's state-dependent input capacitance
off the sense amplifier's outputs, which would otherwise move the flip point with the previous decision.

## 2 Ports and code

The port order of each subcircuit follows the block interface of the top level, as listed below.

| cell | ports | devices |
|---|---|---|
| dtc | ref dtc0 ... dtc9 refd vdd vss | 71 (66 MOS and 5 rppd) |
| bbpd | refd div early vdd vss | 30 |

The dtc held 143 devices before this design. Most of them were a code latch on every bit and the tap multiplexer,
which the logic's register and the equal cells make unnecessary.

The dtc code is read as follows.

| bits | cell | units | function |
|---|---|---|---|
| dtc0 to dtc7 | fine | 1, 2, 4 ... 128 | binary groups on one node |
| dtc8 | bit8 | 256 | one group |
| dtc9 | bit9a, bit9b | 256 each | one group in each cell, each on its own line |

## 3 Interfaces

The loop's and the model's bench scripts call the functions below in their own run folder. Each takes the folder,
the deck's include lines (spice.includes() or the loop's Run.includes()) and vdd, runs one ngspice process at a time
with the loop run's 5 ps maximum step where the result sets a code, and raises on any missing edge, table or
measurement. Times are in seconds.

| function | returns |
|---|---|
| r2_dtc_step.delays(folder, includes, vdd, codes) | delay from ref 50 % rising to refd 50 % rising for each code, as a dict |
| r2_dtc_step.steps(delays) | low and high end, range, gain (range / 1023), largest and smallest listed step with their codes, monotonic flag |
| r2_dtc_step.characterise(folder, includes, vdd) | delays() at every listed step, both ends and the coarse table, and steps() of them |
| r2_dtc_step.power(folder, includes, vdd) | mean supply power of the DTC and of the detector at 125 MHz (W) |
| bbpd_offset.measure(folder, corner, offsets, name, vdd, includes) | skew (ps) and decision of one detector per div offset, as before |
| bbpd_offset.bracket(results) | the last early and the first late skew |
| bbpd_offset.offset(folder, includes, vdd) | offset (div after refd at the flip, at the pins), bracket width, the div source offset of the flip, unsettled count |
| bbpd_offset.aperture(folder, includes, vdd, source) | regeneration time constant, metastable window at the read time, hysteresis between the two decision histories, dead zone |
| bbpd_offset.noise(folder, includes, vdd, tau, slope) | input-referred noise at the decision bias point, in volts and in seconds through the div slope |

A listed step is a carry of every bit at codes 0 and 768 and the steps at both ends. Because the delay is a sum of
binary-weighted loads, a step can only exceed one unit at a carry, so the listed steps bound every step of the code.
The delay table adds every 128th code.

## 4 Results

The benches were run by hand with the cells of this tree (cells/, through spice.bench_folder), one ngspice thread
each. The dtc bench also ran under `signoff sim signoff/ilcm.toml dtc --corner tt`, with both leaves from
$SIGNOFF_NETLIST and the same figures.

### 4.1 dtc delay against code (benches/r2_dtc_step.py)

The bench runs one DTC per code, each from its own 50 ohm reference source with 40 ps edges and loaded by a bbpd.
The table below gives the figures of `make r2 CORNER=...` (with --power) at each corner.

| figure | tt | slow | fast |
|---|---|---|---|
| delay at code 0, ps | 1266.4 | 1609.7 | 1009.6 |
| delay at code 1023, ps | 2084.5 | 2483.4 | 1757.3 |
| range, ps | 818.1 | 873.7 | 747.7 |
| gain (range / 1023), ps | 0.800 | 0.854 | 0.731 |
| largest step, ps (code) | 0.875 (8) | 0.897 (4) | 0.811 (784) |
| smallest step, ps (code) | 0.693 (256) | 0.740 (64) | 0.548 (768) |
| every listed step and table difference positive | yes | yes | yes |
| DTC supply power at code 512, µW | 138.3 | 118.9 | 162.0 |
| bbpd supply power, µW | 10.5 | 9.2 | 12.6 |

The unit step falls as a cell fills, from 0.79 ps at code 1 to 0.67 ps at code 1023 at fast, and a carry steps
like the last units of the cell that empties. The smallest step (767 to 768) also carries the difference between
the delay that a slow edge adds to a loaded and to an empty next cell. The range is met at fast and the step at every
corner.

The same bench at fast with a 2.5 ps maximum step (`make r2-half-step CORNER=fast`) gave a range of 747.8 ps, a
largest step of 0.799 ps and a smallest of 0.553 ps, within 0.12 ps of the 5 ps run on the range and 0.012 ps on the
steps.

### 4.2 dtc at the crossings (make crossings-dtc)

The same bench ran once at each crossing of the ranges.

| figure | slow_cold | fast_hot_low | ss_passive_bcs | ff_passive_wcs |
|---|---|---|---|---|
| delay at code 0, ps | 1656.7 | 1118.8 | 1500.5 | 1105.2 |
| range, ps | 834.6 | 739.2 | 760.5 | 861.0 |
| largest step, ps (code) | 0.877 (768) | 0.786 (1) | 0.797 (768) | 0.941 (770) |
| smallest step, ps (code) | 0.704 (64) | 0.617 (768) | 0.640 (64) | 0.563 (768) |
| monotonic | yes | yes | yes | yes |

Every crossing meets the step bound and is monotonic. ff_passive_wcs comes closest, because its resistors are at
their high end while the loads keep the fast corner's low threshold.

### 4.3 dtc code update (benches/r8_dtc_update.py)

The bench changes the code 0.3, 0.55 and 0.8 ns after a rising edge of ref, at the carry 255 to 256 and at the fine
step 300 to 301, at the input of the logic's falling-edge register. The register is the kit flip-flop
sg13g2_dfrbpq_1 on each changing bit, clocked through sg13g2_inv_2 from the same ref pin, and its input is driven
through 200 ohm with 40 ps edges. Two more cases drive the DTC pins directly, changing 0.1 and 1.0 ns after the
falling edge of ref. Each kind of drive has its own static references, because the pins' drive moves the delay by up
to 0.2 ps. A last case changes the carry at the pins 0.3, 0.55 and 0.8 ns after the rising edge, without the
register. A changed cycle counts every refd rising edge from its ref rising edge to the next, the low half
included. The table below gives the worst case of `make r8 CORNER=...`.

| figure | tt | slow | fast |
|---|---|---|---|
| refd edges in the changed cycle, through the register (most, fewest) | 1, 1 | 1, 1 | 1, 1 |
| changed cycle against the nearer static delay, through the register, ps | 0.000 | 0.000 | 0.000 |
| next cycle against the new static delay, through the register, ps | 0.024 | 0.103 | 0.005 |
| refd edges in the changed cycle, pins changed (most, fewest) | 1, 1 | 1, 1 | 1, 1 |
| next cycle against the new static delay, pins changed up to 1.0 ns after the fall, ps | 0.078 | 0.140 | 0.039 |
| carry at the pins under the rising edge, against the nearer static delay, ps | 105.3 | 94.3 | 19.2 |

Every changed cycle through the register gave exactly one refd edge at the old delay, and the next cycle the new
delay. The carry changed at the pins under the edge gave one edge at a delay that belongs to neither code (1551,
1365 and 1470 ps at tt against 1470.3 and 1471.0 ps), which is the error that the register prevents. A carry that
reaches the pins 2.0 ns after the falling edge left the next cycle 1.1 ps short at tt, because the switched lines
kick the nodes and they recover with the cells' RC. The code must therefore reach the pins within about 1 ns of the
falling edge, which the logic's register does with its clock-to-output delay.

### 4.4 bbpd (benches/bbpd_offset.py)

The bench drives refd with 30 ps edges behind 100 ohm and div with 30 ps edges behind 500 ohm, and loads early with
the kit flip-flop sg13g2_dfrbp_1 clocked 5.5 ns after refd, as the logic samples early on the next edge of ref. A
first refd edge sets the previous decision and the second is judged. early must lie outside 10 to 90 % of vdd 5 ns
after refd. The offset is bisected over four rounds of nine detectors with the 5 ps maximum step. The regeneration
time constant is fitted to the time from refd to early's crossing at 0.3, 1, 3 and 10 ps on either side of the flip,
each side after the opposite decision so that early moves. The metastable window is the skew range whose decision
would still be open at the read time by that fit. The hysteresis is the flip after an early decision less the flip
after a late one, each bisected to about 0.02 ps.

The noise is taken from .noise with the detector frozen at its decision: refd at vdd, div at the level where divp
equals divn, and the latch at its balanced point (outp equals outn within 1 mV). The input-referred density at the
div pin is integrated from 10 kHz to 1/(4τ), the noise bandwidth of a latch that regenerates with time constant τ,
and divided by div's slope at the pin. This is an estimate from device noise at one bias point, not a transient
noise run. The table below gives the figures of `make bbpd-offset CORNER=...`.

| figure | tt | slow | fast |
|---|---|---|---|
| offset (div 50 % after refd 50 % at the flip), ps | 16.84 | 21.92 | 13.75 |
| last bracket, ps | 0.063 | 0.057 | 0.064 |
| detectors not settled at the read time | 0 | 0 | 0 |
| regeneration time constant, ps | 42.7 | 51.5 | 28.3 |
| metastable window at 5 ns, ps | 6e-47 | 2e-37 | 2e-72 |
| hysteresis between decision histories, ps | −0.0005 | −0.0006 | −0.0003 |
| dead zone (hysteresis and window), ps | 0.0005 | 0.0006 | 0.0003 |
| input-referred density at 1 GHz, nV/√Hz | 22.1 | 43.1 | 11.5 |
| noise bandwidth 1/(4τ), GHz | 5.86 | 4.86 | 8.83 |
| input-referred noise, mV rms | 3.92 | 6.23 | 3.17 |
| div slope at the pin, mV/ps | 36.6 | 37.1 | 34.6 |
| input-referred noise, ps rms | 0.107 | 0.168 | 0.092 |

Aperture and noise together stay under 0.17 ps rms and the dead zone under 0.001 ps at every corner, against 1 ps.
The offset is systematic. The align loop places the DTC on the locked edge, so it is absorbed with the other path
delays.

## 5 Failures found, with cause and fix

The following problems were met while sizing and were fixed.

| block | failure | cause | fix |
|---|---|---|---|
| dtc | The first cut (coarse taps, a tap multiplexer, a capacitor-loaded fine stage and a latch on every code bit) gave fine steps of 1.35 ps at slow, 0.92 ps at tt, and a range at fast estimated near 620 to 650 ps | The fine groups stepped by more than their finger counts at the carries, by an amount that changed with the corner, and the coarse step moved 1.45 times from fast to slow while the fine range moved little | Five equal RC cells carry all ten bits, so a carry is one unit step, and rppd with NMOS loads keeps the unit step within 0.73 to 0.85 ps over the corners |
| dtc | Carries 255 to 256 stepped 0.75 ps and 511 to 512 stepped −0.33 ps against a unit of 0.38 ps, in an early version of the equal cells | Driver widths that were proportional to the group but not built of equal slices (a 38 µm device against a 0.15 µm one) bounced their lines unequally, and the last cell drove the output stage instead of a cell | Lines of equal slices through m= on the kit devices, and the replica cell. The carries then matched the unit step within 0.02 ps at tt |
| dtc | dtc9 on one shared line stepped −1.9 ps at 511 to 512 | bit9a's line bounce reached bit9b's loads while its node was still high | One line for each cell |
| dtc | With rhigh, equal cells gave unit steps of 0.35 ps at slow and 0.40 ps at fast. Scaled to the range, the step at ff_passive_wcs was estimated near 1.2 ps (not run) | The kit's rhigh spreads from 1020 to 1700 ohm/sq between bcs and wcs, and ff_passive_wcs puts its high end on the fast corner's loads | rppd, which spreads from 234 to 286 ohm/sq. ff_passive_wcs then gave 0.94 ps (section 4.2) |
| dtc | A carry that reached the pins 2.0 ns after the falling edge left the next edge 1.1 ps short at tt | Switching lines kick the nodes, which recover with the cells' RC | The logic's register changes the code within its clock-to-output delay of the falling edge. The bench checks 0.1 and 1.0 ns |
| bbpd | A late decision stalled with outp near 0.55 V and outn near 1.0 V, and a decision 0.1 ps from the flip took 1.4 ns | div reached the rail within the evaluation and turned off the losing side's input device, so that output had no path to the tail | An always-on NMOS between the side nodes. early then settles 190 to 660 ps after refd for decisions 0.3 to 10 ps from the flip, over the three corners |
| bbpd | The flip moved by 1 to 3 ps after an early decision | The NAND latch on outp and outn loaded them by a capacitance that follows its held state | Equal inverters between the sense amplifier and a NOR latch. The hysteresis is now under 0.001 ps |
| bbpd | The bench's load flip-flop, clocked from the refd source, stopped trap with a time step too small at the falling edge of refd | A numerical failure at that breakpoint, not seen with the flip-flop clocked through its own 100 ohm source | The load flip-flop has its own clock source, 5.5 ns after refd |

## 6 Open items

The dtc and bbpd meet every row of their own. The DTC's delay now runs from 1.27 to 2.08 ns at tt and up to 2.48 ns
at slow, above the first cut's 0.62 to 1.37 ns. A bench that steps the code once a cycle must give ref its full 4 ns
high time, or the last edges arrive after ref falls and refd never rises.
