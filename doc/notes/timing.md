# Timing blocks: pulsegen, dtc and bbpd

## 1 Design

The three blocks sit on the reference side of the loop. pulsegen turns each rising edge of ref into a
pulse on inj that drives the injection pair. dtc delays the same edge by a code-set amount to give refd,
and bbpd samples div on the rising edge of refd. Every figure below comes from schematic simulation with
the kit models, junction areas and estimated wire loads. No run includes device noise or mismatch.

### 1.1 pulsegen

The rising edge of ref starts the pulse through two inverters (refa) into a two-input NAND, and a slower
path ends it. That path is a deliberately weak inverter loaded by two bottom-plate switched cap_cmim
plates (wcode0 and wcode1), followed by a NOR that also takes the enable. The NAND drives a single output
inverter into the injection pair gates. A single PMOS pulls inj up, because a stacked PMOS output (a NOR
output stage was tried first) could not charge the pair within the pulse.

inj_en passes through a latch of its own that is transparent while ref is low. The logic moves inj_en
just after a rising edge of ref, so the latch holds the old value through that pulse and hands the new
value over at the falling edge. A skipped pulse is therefore never cut short, and the pulse at the next
rising edge follows the new value.

### 1.2 dtc

The code is split into 2 coarse bits (dtc9, dtc8) and 8 fine bits (dtc7 to dtc0). The fine stage comes
first: a strong inverter drives the fine node through an rhigh resistor, and eight binary groups of PMOS
inversion capacitors load it. Each group has its source and drain on its own latched code line, so a 1
turns the capacitance on and lengthens the delay. Three rhigh-and-inversion-cap cells then form the coarse
line, and a buffered transmission-gate tree picks one of its four taps.

Resistor-dominated RC stages are used because the fine step and the fine range must hold over corners.
The rhigh temperature coefficient (about −2300 ppm/K) cancels most of the MOS slow-down. In single-code
runs during sizing the fine range stayed between about 200 and 250 ps from fast to slow, while a plain
inverter chain moves by a factor of 1.9 (tables/fo4.csv). The fine loads carry m= on the kit device
itself, never on a project subcircuit, and the measured carry steps show that it is applied.

Every code bit passes a latch that is transparent while ref is low, so a code change while the edge is in
the line waits for the falling edge of ref. The output is a set-reset stage (an OAI with feedback) that
sets on the first rising edge from the tap tree while ref is high and clears with ref. Glitches of the tap
tree while ref is low, when the new code arrives, never reach refd.

### 1.3 bbpd

div is split into a true (pass gate) and a complement (inverter) input of matched delay. A StrongARM sense
amplifier clocked by refd compares them, and a NAND set-reset latch holds the decision on early until the
next rising edge of refd. early is 1 when div was high at the rising edge of refd.

## 2 Ports

The port order of each subcircuit follows the block interface of the top level, as listed below.

| Cell | Ports | Devices (PSP) |
|---|---|---|
| pulsegen | ref wcode0 wcode1 inj_en inj vdd vss | 28 |
| dtc | ref dtc0 ... dtc9 refd vdd vss | 139 |
| bbpd | refd div early vdd vss | 25 |

The dtc code is read as follows.

| Bits | Function | Nominal step at tt |
|---|---|---|
| dtc7 to dtc0 | fine load, binary | 0.27 to 0.92 ps |
| dtc9, dtc8 | coarse tap 0 to 3 | 176 to 183 ps |

## 3 Results

The benches were run with benches/spice.py on the cells in this tree, one ngspice thread each. The tables
give the figures as printed, with the corner of each run.

### 3.1 pulsegen (benches/pulsegen_width.sp)

The bench drives four pulsegen instances, one per width code, from 40 ps reference edges behind 50 ohm,
each loaded by the real injpair across a dummy tank of two 1 pF capacitors held at 0.6 V plus 4 fF of
route. inj_en falls 80 ps after the second rising edge, while that pulse is high, and rises again 300 ps
after the third.

| Figure | wcode 00 | 01 | 10 | 11 | Corner |
|---|---|---|---|---|---|
| width at 50 %, ps | 66.6 | 72.3 | 77.0 | 81.4 | tt |
| width at 50 %, ps | 46.9 | 50.5 | 53.5 | 56.3 | fast |
| width at 50 %, ps | 92.0 | 101.6 | 109.2 | 116.0 | slow |
| delay ref to inj (50 % rising), ps | 126.3 | 126.0 | 125.9 | 125.8 | tt |
| delay ref to inj (50 % rising), ps | 95.4 | 95.2 | 95.1 | 95.0 | fast |
| delay ref to inj (50 % rising), ps | 173.9 | 173.3 | 173.0 | 172.8 | slow |
| peak of inj, V | 1.13 | 1.17 | 1.20 | 1.21 | tt |
| supply power, µW | 55.4 | 56.5 | 57.3 | 58.0 | tt |

At every corner the pulse that inj_en drops during its own high time has the same width as the first
pulse within 0.7 ps (0.1 ps at tt), the skipped pulse peaks below 3 mV, and the pulse after
re-enable matches the first within 0.01 ps.

### 3.2 dtc (benches/r2_dtc_step.py, benches/r8_dtc_update.py)

r2_dtc_step runs one dtc per code, each from its own 50 ohm reference source and loaded by a real bbpd.
A binary array can step by more than one LSB only at a carry, so the bench measures the step at every
carry and at both ends of the fine range, at coarse settings 0 and 2. The overlap is the fine range less
the coarse step, taken at each of the three coarse transitions. Delays run from ref 50 % rising to refd
50 % rising.

| Figure | Value | Corner |
|---|---|---|
| dtc_delay_ps at code 0, 128, 255 | 620.8, 730.0, 836.2 | tt |
| dtc_delay_ps at code 256, 512, 768, 1023 | 803.6, 981.5, 1157.4, 1370.7 | tt |
| dtc_fine_step_ps (largest measured step) | 0.921 | tt |
| dtc_fine_step_min_ps (smallest measured step) | 0.270 | tt |
| dtc_fine_range_ps (smallest of the four taps) | 212.4 | tt |
| dtc_coarse_step_ps (largest) | 182.9 | tt |
| dtc_overlap_ps (smallest) | 32.5 | tt |
| dtc_range_ps | 749.9 | tt |

The same bench was run at slow on the previous sizing (fine rhigh 0.8 µm long, coarse capacitors
0.95 µm wide), with dtc_fine_step_ps 1.346, dtc_fine_step_min_ps 0.768, dtc_overlap_ps −0.09 and
dtc_range_ps 873.6. The largest steps there were at the carries into dtc5 and dtc6, which grow from
about 0.8 ps at the LSB to 1.35 ps at slow. The final sizing was not run at slow or fast with this
bench. Scratch runs of single codes at fast on nearby sizings gave coarse steps near 155 to 160 ps,
so the range at fast is expected near 620 to 650 ps.

r8_dtc_update changes the code at 0.3, 0.55 and 0.8 ns after a rising edge of ref, at the coarse carry
255 to 256 and at the fine step 300 to 301, through 200 ohm and 40 ps edges as a register output would.
It counts the refd rising edges of that cycle and compares the edge with the static delays of both codes.

| Figure | Value | Corner |
|---|---|---|
| r8_edges (refd rising edges in the changed cycle, worst case) | 1 | tt |
| r8_err_ps (edge against the nearer static delay, worst case) | 0.543 | tt |
| r8_next_err_ps (next cycle against the new static delay) | 0.005 | tt |
| static delay, codes 255 and 256 | 836.0 and 803.7 ps | tt |
| static delay, codes 300 and 301 | 841.5 and 842.4 ps | tt |

In every case the edge came at the old delay, and the new code took effect on the next cycle. The bench
was not run at slow or fast.

### 3.3 bbpd (benches/bbpd_offset.py)

The bench drives refd with 30 ps edges behind 100 ohm and div with 30 ps edges behind 500 ohm, and loads
early with a kit flip-flop (sg13g2_dfrbp_1). Nine detectors per run place the div edge across a window,
and four runs narrow the window around the point where early flips. early is read 7.5 ns after refd.

| Figure | Value | Corner |
|---|---|---|
| bbpd_offset_ps (div 50 % after refd 50 % at the flip) | 21.35 | tt |
| bbpd_resolved_ps (last bracket, both sides settled) | 0.01 | tt |
| bbpd_unsettled (detectors not settled at the read time) | 0 | tt |
| bbpd_offset_ps | 17.13 | fast |
| bbpd_resolved_ps | 0.01 | fast |
| bbpd_unsettled | 0 | fast |

The offset is systematic. The sense amplifier decides about 17 to 21 ps after the clock edge. The align loop
places the DTC on the locked edge, so this offset is absorbed with the other path delays. The resolved
difference of 0.01 ps is the bisection limit of a noiseless run and is not an aperture or noise figure.

## 4 Failures found, with cause and fix

The following problems were met while sizing and were fixed or are still open.

| Block | Failure | Cause | Fix |
|---|---|---|---|
| pulsegen | Narrow codes gave no pulse or a pulse that peaked near 0.4 to 0.9 V | Each CMOS stage here needs 40 to 50 ps to swing fully (FO4 of 69 ps at tt), so a pulse of about 60 ps or less collapses inside the gate | Codes placed above the collapse point. The 35 ps code is not reached (section 5) |
| pulsegen | The NOR output stage rose 50 to 65 ps after its input even with 48 µm PMOS | Stacked PMOS plus the self-loading of the driver | NAND and a single inverter at the output |
| pulsegen | With an rhigh in the stop path, the slow corner gave no pulse at code 00 and fast gave the widest | The start path is MOS only, so rhigh made the gap shrink at slow and grow at fast | Width set by MOS drive and switched capacitance alone |
| dtc | Coarse steps of 145, 208 and 152 ps at fast | The unselected branches of the tap tree loaded the line differently for each code | One buffer per tap |
| dtc | A carry change 0.8 ns after ref moved the edge by 1.12 ps | The code lines switching at the pins coupled through the open latch gates while the edge was in the tap tree | Latch pass gates reduced to 0.3 µm and 0.5 µm, after which the worst error is 0.54 ps |
| dtc | In the loop bench's DTC sweep, where the code pins are driven through 1 kohm, the fine bits had no effect | Each code latch's keeper (0.3 µm / 0.13 µm) was stronger than the pass gate and the pin's driver, so the latch never flipped. The first benches drove the pins from ideal nodes | Keepers cut to 0.15 µm / 1 µm. The loop bench's sweep then gave 623 to 1365 ps at tt |
| dtc | Fine steps of 1.9 to 2.7 ps at the carries into the two upper bits | Each capacitor group gives a little more delay than its finger count predicts, at every corner. Variants with m=, with ng= and with stronger code drivers behaved alike | Upper groups use narrower fingers (fixed for tt, see section 5) |

## 5 Open items

The following rows are not met by this first cut, each with its best figure.

| Row | Required | Best figure | Note |
|---|---|---|---|
| pulsegen width at tt | 35 to 70 ps in four steps | 66.6 to 81.4 ps | The narrowest full-swing pulse into the 28 fF pair is about 60 ps at tt |
| pulsegen width at slow | at most 100 ps | 92.0 ps (wcode 00) to 116.0 ps | Only wcode 00 meets it |
| pulsegen width at fast | at least 28 ps | 46.9 ps | Met |
| dtc fine step | at most 1 ps at every corner | 0.921 ps at tt, 1.346 ps at slow (previous sizing) | The carry excess grows at slow |
| dtc range at fast | at least 650 ps | not run on the final sizing (749.9 ps at tt) | See below |

The fine step and the range pull against each other. With 10 bits and a fine range that must cover one
coarse step at every corner, the range at fast is at most about 1024 × (fine step at slow) / k, where k is
the slow-to-fast ratio of the coarse step. The coarse cells here reach k of about 1.45 and the fine step is
held near 0.8 to 1 ps, so the range at fast lands near 630 ps. More range needs either a coarse cell with a
smaller k or one more code bit.

The injection pair conducts only near the top of the pulse, because its sources sit on the tank at about
0.6 V and its threshold rises with the body effect. The widths above are 50 % widths at inj and overstate
the time that the pair is on.
