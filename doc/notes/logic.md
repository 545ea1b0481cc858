# ilcm_ctrl control logic

## 1 Design

ilcm_ctrl (rtl/ilcm_ctrl.sv) is the whole control of the IP. It is clocked by the 125 MHz reference (ref) and holds
the start-up sequencer, the band and DAC search, the alignment of div to the reference, the align loop on the DTC,
the frequency-tracking accumulator (FTL) on the rdac, the skip LFSR, the slip rules, lock and loss-of-lock
detection and the register block (rtl/ilcm_regs.sv). A watchdog clocked by cnt (rtl/ilcm_watchdog.sv)
clears lock when the reference stops.

Three clocks are in use. The register block, the reset synchroniser, the watchdog's reference counter and the clock
gate run on ref itself. Everything else runs on a gated copy of ref, which stops in STANDBY. The watchdog's own
registers run on cnt.

Cycle n is ref rising edge n. The detector compares div with refd just after each ref edge and its latch holds the
result, so early sampled at edge n is the decision made at edge n−1. A DTC code set at edge n reaches the pins at the
falling edge that follows, moves refd at edge n+1, and its decision is read at edge n+2.

## 2 Ports

The ports of ilcm_ctrl are listed in doc/datasheet.md section 3.2.

## 3 Registers

The register map is given in doc/datasheet.md section 4. State codes are 0 BIAS, 1 BAND, 2 FINE, 3 INJECT, 4 ALIGN,
5 TRACK, 6 STANDBY, 7 WAKE and 8 CAL_FAIL.

## 4 Sequencer

The sequencer steps through the states below. Codes are held in registers and survive standby.

| state | action | leaves when |
|---|---|---|
| BIAS | en high, injection off, div_rst high | 20 cycles, to BAND |
| BAND | injection off, DAC at the dac register, band search (section 5) | fifth count, to FINE |
| FINE | DAC search, its check and the band step (section 5) | to INJECT, or to CAL_FAIL when the check fails |
| INJECT | injection on | 16 cycles, to ALIGN |
| ALIGN | div reset and released, DTC sweep (section 6) | rising edge found, to TRACK |
| TRACK | align loop, FTL, skip, slips, lock detection (sections 7 and 8) | loss of lock to ALIGN, relock time or a DAC end to BAND, standby |
| STANDBY | en low, injection off, div_rst high, codes kept, gated clock stopped | standby bit cleared, to WAKE |
| WAKE | injection on at once, en one cycle later | 16 cycles, to ALIGN |
| CAL_FAIL | last good codes, injection on, status bit set | restart by register |

A restart (control bit 0) leaves any state for BIAS, or for TRACK when the bringup bit is set. Standby is taken
from ALIGN and TRACK. The last good codes are the band and dac registers after a restart, and the live codes while
lock is shown.

## 5 Calibration

Counts are of cnt rising edges, synchronised into the ref domain by two registers, over a whole number of ref
cycles. At 32 × f_ref a window of 1024 cycles holds 256 edges and one of 4096 cycles 1024, so one count of the long
window is 3.9 MHz of oscillator. Every count follows 32 cycles of settling after a code change.

BAND starts at band 8 and decides one bit a count, from the most significant: a count above 256 in 1024 cycles keeps
the bit, since a higher index is slower. After four counts the two bands about 32 × f_ref are the last one tried and
its neighbour. The neighbour gets a 4096-cycle count, and the band whose count lies nearer 1024 is kept, the short
count being taken four times. A tie keeps the band of the long count.

FINE decides the ten DAC bits from the most significant with timed windows rather than counts. The logic waits for a
cnt edge and counts the ref cycles over the next 1024 cnt periods (the span), which is 4096 cycles at 32 × f_ref. One
ref cycle of span is 0.024 %, about 1 MHz, where one count of a 4096-cycle window is 3.9 MHz. A bit is kept while the
span is 4096 or more, since a higher code is faster.

A result within 64 codes of a DAC end (END_GUARD) would leave the FTL too little range for the drift that it must
follow, so FINE moves once to the neighbouring band on that side (index − 1 near the top) and searches again from
code 512. The second result is kept wherever it lies. FINE then counts once more at the result over 4096 cycles. A
check count more than one edge from 1024 means that no code brackets 32 × f_ref, and the sequencer goes to CAL_FAIL.
Otherwise INJECT follows at once, and the FTL starts from FINE's result with its fraction at one half. A cold
calibration takes about 54,000 cycles (0.43 ms), and about 100,000 with the move.

## 6 Alignment

ALIGN holds div_rst for 4 cycles with the DTC at code 0 and releases it on a rising edge of ref. tspc16 launches
div's first rising edge on the first 2 GHz edge after the release. After 8 more cycles the sampled div is taken as the
start level, and the DTC steps up 8 codes every 3 cycles, so every decision belongs to a code that refd has already
used. The sweep stops at the first change of the sampled div from low to high, which is div's rising edge. A change
from high to low is div's falling edge: the logic slips 8 cycles (4 ns, half a period of div), sets the code to 0 and
sweeps again. A sweep that sees no change slips once when div stayed high (its edge lies before the window) and 15
times when it stayed low, and sweeps again.

At the found code c the logic compares c, c + slip_codes (one slip, div 500 ps later) and c − slip_codes (15 slips,
div 500 ps earlier modulo 8 ns), and keeps the one nearest code 512, slipping as needed. TRACK starts once the slips
have settled.

The sweep steps 8 codes because the align loop finishes the search in TRACK, and because a slower sweep (one code every
3 cycles, 3072 cycles a sweep) lost a slowly drifting edge in a loop run outside its lock range (section 13).

## 7 Tracking

### 7.1 Skip and decisions

Cycles are grouped in windows of 16 from the first cycle of TRACK. Window w omits the pulse of cycle
16w + (L(w) mod 16), where L(0) is the seed and L(w+1) follows from L(w) through x^8 + x^6 + x^5 + x^4 + 1 (shift
left, the new bit 0 is the XOR of bits 7, 5, 4 and 3). With the seed 0x53 the skipped cycles are 3, 23, 46, 61 and
75. To omit the pulse at edge s, inj_en is low from edge s−1 to edge s. The detector's sample after edge s then meets
a ck crossing that followed the omitted pulse's time, so it carries one more cycle of drift, and the logic reads it at
edge s+1 as the FTL decision. The crossing that the detector sees always lies after the pulse of its own period,
because the DTC's shortest delay (1.27 ns on the tt set) less the divider's latency (0.15 ns) is far beyond the pulse
delay (0.14 ns). Every other decision is an align decision, with the signs below.

| decision | early = 1 (div early, oscillator fast) | early = 0 |
|---|---|---|
| align | DTC code − 1 | DTC code + 1 |
| FTL | accumulator − 1 LSB of the fraction | accumulator + 1 LSB of the fraction |

### 7.2 Frequency tracking

The accumulator is 16 bits wide, the 10 DAC bits above 6 fraction bits. With one FTL decision per 16 cycles, the DAC
moves at most one LSB in 1024 cycles (8.19 µs), which makes the loop's bandwidth f_ref / (16 × 2^6 × 2π) = 19.4 kHz.

### 7.3 Slips at the DTC ends

A code at or below slip_margin (refd too early) issues one slip and adds slip_codes to the code on the same edge. A
code within slip_margin of 1023 issues 15 slips, one cycle high and one low, which move div 500 ps earlier modulo
8 ns, and the code drops by slip_codes on the edge of the last one. No decision is used during the slips or on the two
edges after the last one, because the decision sampled one edge after a slip still saw the old div edge and tspc16
may act a cycle late.

### 7.4 DAC ends

TRACK never changes the band. The tank's band switch settles in well under a nanosecond (section 12.6), while an
rdac step of one band's worth of codes leaves vtune tens of millivolts short after 700 ns, so a hop would spend
about 90 reference cycles tens of megahertz off and lose lock. The varactor's span holds a band step plus twice the
drift instead. With ftl_en set, an FTL code of 0 or 1023 in TRACK is taken as a loss of lock that recalibrates:
BAND and FINE run again with injection off, the recalibrated bit is set, and the lost bit is set when lock was
shown.

## 8 Lock and loss of lock

The lock detector runs in TRACK only and starts again at every entry. Lock is declared when every condition below holds.

| condition | rule |
|---|---|
| DTC clear of its ends | code above slip_margin and below 1023 − slip_margin (50 ps) |
| align decisions balanced | the last window of 64 align decisions differs by 16 or less between up and down |
| FTL decisions balanced | the last two windows of 64 FTL decisions each differ by 16 or less |
| frequency count | the last 4096-cycle count of cnt edges is within 1 of 1024; counts repeat back to back in TRACK |
| steady window | that count window held no run of 64 align decisions one way and no slip |

Out of the lock range the align decisions come in long one-way runs while the phase walks, and a window can balance
by chance, so the steady window is needed on top of the balance (section 13).

Once lock is shown, each of the events below is a loss of lock. It clears lock, sets the sticky lost bit and returns
to ALIGN.

| event | rule |
|---|---|
| runaway | 64 align decisions in a row of the same sign |
| count miss | a 4096-cycle count more than 1 from 1024 |
| reference loss | the watchdog's flag, seen in the ref domain when the reference returns |
| DAC end | an FTL code of 0 or 1023, which recalibrates instead (section 7.4) |

The watchdog counts cnt periods in which a 4-bit Gray count of ref edges, taken through two cnt registers, has not
changed. After 4 such periods it sets ref_lost, which clears the lock pin at once, and it clears ref_lost after 4
periods with the reference running. The ref domain takes ref_lost through two registers and treats its rise as a
reference loss, in ALIGN as well, where it restarts the alignment.

A relock timer runs in ALIGN and TRACK while lock is low and restarts at every ALIGN entry. When it reaches
relock_limit × 4096 cycles, BAND and FINE run again with injection off and the sticky recalibrated bit is set.

## 9 Standby and wake

Setting the standby bit in ALIGN or TRACK enters STANDBY on the next edge, with en, inj_en and lock low and div_rst
high. The gate enable is registered on the falling edge of ref, so the gated clock stops after that edge without a
glitch, and the codes stay in their registers. The register port, the reset synchroniser, the watchdog's reference
counter and the gate enable keep the ungated clock, so a register write can clear the standby bit or restart the
logic.

Clearing the standby bit opens the gate on the next falling edge, and the following rising edge enters WAKE with
inj_en high. en rises one cycle later, because pulsegen takes inj_en on the falling edge and the first pulse must meet
the starting oscillator. After 16 cycles ALIGN and TRACK follow as after INJECT.

## 10 Reset and bring-up start

Every register is reset asynchronously by rst_n to a constant, and rst_n is released through a two-stage
synchroniser, so no output is unknown once rst_n has fallen. After reset the logic starts in BIAS, unless the
RESET_CONTROL parameter sets the bringup bit.

A bring-up start enters TRACK directly from the codes in the registers: band, dac, frac, dtc, wcode and the LFSR seed.
div_rst is released on cycle div_release, and decisions and skips start on cycle track_cycle. It is taken after reset
when the bringup bit is set in RESET_CONTROL, and at any time by writing the codes, then control with bringup and
restart set. Lock detection runs as in any TRACK. This is the start that the transistor loop runs use.

## 11 Co-simulation in ngspice

### 11.1 Wrapper

benches/loop_logic.sv wraps ilcm_ctrl with only the ports that a deck needs, and starts it with a bring-up from its
parameters, which become the register block's reset values. It releases its own reset 1 ps into the run, so ref
rising edges 0 and 1 are held and cycle 0 is ref rising edge 2. ref must start low. cnt is tied low and the register
port is idle, so the watchdog never fires and lock is never declared, and relock_limit is 0, so the relock timer
never recalibrates. A run of tens of cycles cannot carry the FTL to a DAC end. The parameters are listed below with their defaults.

| parameter | default | sets |
|---|---|---|
| BAND | 8 | band register |
| DAC | 512 | dac register |
| FRAC | 0 | frac register |
| DTC | 512 | dtc register |
| WCODE | 1 | wcode register |
| LFSR | 8'h53 | lfsr register |
| DIV_RELEASE | 2 | div_release register |
| SLIP_CODES | 770 | slip_codes register |
| SLIP_MARGIN | 77 | slip_margin register |
| TRACK_CYCLE | 0 | track_cycle register |
| ALIGN_EN, FTL_EN, SKIP_EN, SLIP_EN | 1 | the control register's enables |
| TRACE | "logic_trace.txt" | trace file, relative to the run folder |

The bring-up through the register block gives the same trace and the same pins, from the first ref edge on, as the
preset ports that it replaced. That was compared in Icarus on five sets of parameters (DTC 512, 90, 940, 500 and 80,
track cycle 0 to 5, three seeds) over 3000 cycles of seeded random decisions each.

### 11.2 Compiling

The wrapper is compiled into the folder where ngspice runs, with every file of rtl/:

    iverilog -g2012 -s loop_logic -o RUN/loop_logic.vvp \
        -P loop_logic.DTC=430 -P 'loop_logic.TRACE="trace_tt.txt"' \
        benches/loop_logic.sv rtl/*.sv

The -s option is needed because the ivlng module connects to the first root module that it finds. A string parameter
keeps its double quotes inside single quotes. The plusarg route does not work, because ngspice rejects a sim_args
string that holds an equals sign. Every file carries `timescale 1ps / 1ps`, and the Icarus time unit is also the step
in which d_cosim advances Icarus.

### 11.3 Instance

The logic sits between an adc_bridge and a dac_bridge, and kit cells give the outputs real edges. Every bridge and
d_cosim delay must be set, because each defaults to 1 ns. d_cosim splits the module's ports into one input vector and
one output vector, each in declaration order, and lists every bus MSB first. ngspice therefore sees two inputs (clk,
early) and 41 outputs in the order band[14:0], dac[9:0], dtc[9:0], wcode[1:0], inj_en, slip, div_rst, en.
benches/cosim_check.sp holds the lines. The adc_bridge places an edge within one time step of its crossing, so the
deck's maximum step bounds the logic's timing error.

### 11.4 Trace

The wrapper writes one line per ref rising edge to TRACE, and flushes it each time. The columns are listed below.

| column | meaning |
|---|---|
| time_ps | time of the edge in the logic, 1 ps after the adc_bridge crossing |
| edge | ref rising edge from the start of the run |
| cycle | active edge, −1 while held in reset |
| early | value sampled at this edge |
| kind | align, ftl, slip, blank (ignored after a slip), hold or off (loop disabled) |
| dtc_code, dac, frac | codes after this edge, dtc reaches its pins at the next falling edge |
| pulse_skipped | 1 when the pulse at this edge was omitted |
| next_skipped | 1 when the pulse at the next edge will be omitted |
| slip, div_rst | outputs after this edge |

## 12 Verification

### 12.1 Benches

The logic is checked by the benches below.

| bench | command | checks |
|---|---|---|
| unit testbench | make rtl-test (tb/ctrl_tb.sv) | skip slots against its own LFSR model, align and FTL signs on seeded random decisions, DTC pins moving only on falling edges, enables, recalibration at both DAC ends, div_rst release, both slip rules, reset values and the bring-up start through the register port |
| reset test | make reset-test (tb/reset_test.sv) | every output bit of ilcm_ctrl (product reset values) and of the loop wrapper, and every register address, with the clock stopped in reset, with it running in reset and for 64 cycles after release, inputs unknown in reset; prints reset_unknowns |
| cocotb bench | make cocotb (tb/, around model/plant.py) | the cases of section 12.2; prints each failed check |
| logic bench | make logic (tb/logic_bench.py), the bench logic of signoff/ilcm.toml | runs the reset test and the cocotb bench, prints failures and reset_unknowns |
| synthesis | make synth | Yosys (read_slang) synthesis of ilcm_ctrl, failing on any latch or logic loop |

The cocotb bench drives ref itself, one reference period a step, so that it can stop the reference and move its
phase and frequency. Each period it reads the logic's pins after the falling edge, runs the plant's period, and drives
early for the next edge and cnt high for 16 ns after each of the plant's cnt edges. slip_codes and slip_margin are
written from each plant's DTC table, as software would from the DTC's characterisation.

### 12.2 Cases

The cocotb cases are listed below. Every case also checks that the band pins hold a thermometer code, that the band
never changes from one TRACK cycle to the next, that lock is never declared with the oscillator more than 1 MHz from
32 × f_ref, that lock is never shown with the DTC at an end, and that a case which ends in lock ends within 1 MHz.

| case | plant | checks |
|---|---|---|
| cold_start_tt | tt, 27 °C | BIAS, BAND, FINE, INJECT, ALIGN, TRACK in order; FINE hands over within 4 MHz (last INJECT cycle); lock within 140,000 cycles and held 6000 cycles; no CAL_FAIL |
| band_search | tt, slow and fast, each at −40 and 105 °C | FINE entered within the five counts; the band is one of the two about 32 × f_ref at the DAC's start code, and the nearer one unless the two lie within 19.5 MHz of each other |
| cal_fail | tt with every code 2 % below, then 2 % above 32 × f_ref | CAL_FAIL and its pin and status bit; injection and en on at the last good codes; no lock; a restart by register leaves CAL_FAIL |
| reference_loss | tt | +300 ppm reference step: no CAL_FAIL, lock shown, the FTL takes the offset within 1 MHz; then 2 µs without reference edges: lock cleared within 40 cycles; back at a random phase: ALIGN reruns, lock returns, no CAL_FAIL, lost bit set |
| temperature_ramp_slow, temperature_ramp_fast | slow and fast | cold calibration and lock at −40 °C, the codes that tracking needs in that band clear of both DAC ends, then a ramp to 105 °C paced at 85 % of the FTL's slew along them: no loss of lock, no hop, no CAL_FAIL, no recalibration |
| standby_wake | tt | 10 µs of standby: en low, codes kept, lock low, no gated clock edge; WAKE, ALIGN, lock again, no recalibration |
| wake_order | tt | out of standby inj_en rises one cycle before en |
| div_reset_low, div_reset_high | tt, and tt with div's rising edges 8 ck cycles (half a reference period) later after each release (div leaving reset high) | from +2 MHz through WAKE: the first 1000 cycles of TRACK after ALIGN with no slip and the DTC within 40 codes; lock (so the FTL cancelled the offset); a steady DTC and the offset within 1 MHz at the end |
| dtc_ends | fast, with div's start moved by whole ck cycles and its latency by the rest, so that the edge lies 0, 10 and 25 ps inside each DTC end, at residues of ±7.8 MHz | from a bring-up at that code: the DTC never at code 0 or 1023 in TRACK after the first slip |
| half_rate | tt, codes for 32.5 × f_ref | no lock in 30,000 cycles; the window count near 1040 |
| relock_recalibrates | tt, standby, then the shortest temperature step that leaves the held codes 1.5 times beyond the set's lock range (18 to 105 °C on the tt set) | no lock within the relock time (set to 4 × 4096 cycles), then BAND and FINE with injection off, lock, no CAL_FAIL, recalibrated bit set |
| dac_end_recalibrates | tt scaled so that the band found at 27 °C needs code 999 there, then a warming ramp as in the temperature ramps, stopped once code 1023 falls 0.5 MHz short | lock before the ramp and held until the FTL reaches code 1023; BAND on the next edge; BAND and FINE with injection off; lock in a faster band with the DAC more than 64 codes from either end; no CAL_FAIL; lost and recalibrated bits set |

### 12.3 Results

The results below are from the runs named in each row. The logic bench ran on the model's three committed sets,
tests/cases/plant_tt.json, plant_slow.json and plant_fast.json (branch model at e15b1fe), each fitted by
benches/model_runs.py on the schematic cells at its own corner. Their figures are listed below (β and lock range from
model/laws.py, about the injection-off frequency).

| set | fitted at | β | lock range | drift |
|---|---|---|---|---|
| tt | 27 °C | 0.63 | −7.94 to +11.55 MHz | −34.1 ppm/°C |
| slow | 105 °C | 0.39 | −2.56 to +9.05 MHz | +4.7 ppm/°C |
| fast | −40 °C | 0.69 | −8.59 to +14.95 MHz | +34.3 ppm/°C |

Every figure below is from RTL in Icarus 13 around the model.

| figure | result | run |
|---|---|---|
| unit testbench | 646 passed, 0 failed | make rtl-test |
| reset test (reset_unknowns) | 0 unknown of 7080 output and register bits | make reset-test, and the logic bench |
| synthesis | 2904 generic cells, 392 flip-flops, no latch, no logic loop | make synth (Yosys 0.69, read_slang) |
| co-simulation (cosim_errors) | 0, every code and edge as section 12.4 lists | make cosim-check at tt, ngspice with d_cosim, on the wrapper without its hop parameters |
| logic bench (failures) | 0 | signoff sim signoff/ilcm.toml logic --corner tt, 549 s of cocotb CPU time |
| cold calibration | BAND 8352 cycles, FINE 45,518 cycles | cold_start_tt |
| FINE's handover | +0.64 MHz in the last INJECT cycle | cold_start_tt |
| lock after a cold start | 6131 cycles after TRACK is entered | cold_start_tt |
| relock step | 18 to 105 °C, −11.93 MHz at the held codes | relock_recalibrates |
| recalibration after the relock time | BAND 16,401 cycles after the wake | relock_recalibrates |
| lock after a recalibration | 4097 cycles after TRACK is entered | relock_recalibrates |
| ramp at slow | 12,704 cycles, band 4 throughout, DAC codes 565 to 575, no hop, no loss of lock | temperature_ramp_slow |
| ramp at fast | 161,540 cycles, band 10 throughout, DAC codes 489 to 623, no hop, no loss of lock | temperature_ramp_fast |
| DAC end | code 1023 at 59.5 °C with lock shown, BAND on the next edge | dac_end_recalibrates |
| recalibration from the DAC end | FINE 86,996 cycles with the move to a faster band, lock 4097 cycles after TRACK is entered | dac_end_recalibrates |

The cases ended as listed below, in the same run.

| case | checks passed | failed |
|---|---|---|
| cold_start_tt | 10 | 0 |
| band_search | 42 | 0 |
| cal_fail | 20 | 0 |
| reference_loss | 15 | 0 |
| temperature_ramp_slow | 12 | 0 |
| temperature_ramp_fast | 12 | 0 |
| standby_wake | 12 | 0 |
| wake_order | 5 | 0 |
| div_reset_low, div_reset_high | 10 each | 0 |
| dtc_ends | 28 | 0 |
| half_rate | 5 | 0 |
| relock_recalibrates | 12 | 0 |
| dac_end_recalibrates | 16 | 0 |

relock_recalibrates used to warm the plant by a fixed 45 °C in standby. On an earlier tt set that step left the
oscillator inside its lock range, so the wake relocked without a recalibration and the case failed 3 checks. The
case now takes its step from the set's own lock range and drift (closed_loop.relock_step), so that the condition it
names holds on every set. On the present tt set the 45 °C step had also been enough, and the case passed every check
with it before the change.

### 12.4 Co-simulation check

benches/cosim_check.sp runs the default wrapper through the chain of section 11.3 for 40 ref cycles, with early high
through ref edge 19 and low after it, and decodes the buffered pins. It prints cosim_errors, the number of figures
that differ from the values that the rules above give. The results at tt (trap, 20 ps maximum step) are listed below.

| figure | expected | result |
|---|---|---|
| DTC code at 160 ns (dtc_at_160) | 495 | 495 |
| DTC code at 319.5 ns (dtc_at_319) | 514 | 514 |
| DAC code at 160 ns (dac_at_160) | 511 | 511 |
| DAC code at 319.5 ns (dac_at_319) | 512 | 512 |
| band ones, wcode | 8, 1 | 8, 1 |
| inj_en low time (inj_low_ns) | 8 ns | 7.99 ns |
| cycles between skips (skip2_cycles) | 20 | 20.00 |
| inj_en fall after ref rise (inj_delay_ps) | below 200 ps | 86 ps |
| dtc0 after ref fall (dtc_delay_ps) | below 200 ps | 82 ps |
| div_rst fall after the ref rise of its release (div_rst_delay_ps) | below 200 ps | 86 ps |
| cosim_errors | 0 | 0 |

The deck had measured div_rst from ref's falling edge, which the logic no longer uses for the release (doc/notes/loop.md
section 3), and it read 1 error until the measure was moved to the rising edge.

### 12.5 Logic faults

Two planted faults of the logic are listed in signoff/ilcm.toml. Each was applied to a copy of the tree with patch
and run by hand with python3 tb/logic_bench.py, the align fault on the three sets of section 12.3 (635 s of cocotb
CPU time) and the reset fault with its reset test.

| fault | what it does | row | with the patch | without it |
|---|---|---|---|---|
| align_edge_inverted | ALIGN's edge test is inverted, so the sweep stops on div's falling edge | logic_bench | failures = 3 on the three sets: div_reset_low (DTC 62 to 803, 1 slip cycle) and div_reset_high (DTC 342 to 961, 30 slip cycles) each fail their first 1000 cycles of TRACK, and relock_recalibrates does not lock within 200,000 cycles of the wake because the relock timer recalibrates a second time | failures = 0 |
| dtc_retime_reset_lost | the DTC's falling-edge register has no reset | logic_reset | reset_unknowns = 20 (dtc and the wrapper's dtc, with ref stopped in reset) | reset_unknowns = 0 |

With the edge inverted the align loop leaves the falling edge by itself and slips to a rising one, and lock still
comes later, so the R9 cases check the first 1000 cycles of TRACK after ALIGN.

### 12.6 Band switch

The model's plant moves the band toward its code with its own time constant, band_tau_s. benches/band_switch.py
measures it on the free-running front end of the tuning runs (bias, vco, both quaddivs, pulsegen idle, vtune held
through the rdac's filter) at band 8 and vtune 0.70 V. Bit 8 is driven by sg13g2_buf_1 from a 40 ps edge through
200 Ω, closed at 20 ns and opened again at 60 ns, and the run stops at 100 ns with the loop's 5 ps maximum step. The
frequency of every period after each edge is fitted to f_end + a_fast exp(−t/τ_fast) + a_slow exp(−t/τ_slow), and
band_tau_s is the larger τ_fast of the two edges, because the slow part holds a few per cent of the step. The model
bench (benches/model_runs.py) runs the same deck and takes band_tau_s from it, and vtune_tau_s stays with the rdac's
wake run. The results are listed below (schematic, `python3 benches/band_switch.py --corner CORNER`). A negative
share is a tail that runs against the step.

| corner | step (MHz) | close: τ_fast, τ_slow, slow share | open: τ_fast, τ_slow, slow share | band_tau_s | steps, CPU |
|---|---|---|---|---|---|
| tt | 48.04 | 0.320 ns, 10.2 ns, −6.6 % | 0.212 ns, 3.39 ns, +4.7 % | 0.320 ns | 31,332, 115 s |
| tt, 2.5 ps step | 48.01 | 0.319 ns, 10.1 ns, −6.7 % | 0.343 ns, 5.68 ns, +1.1 % | 0.343 ns | 40,137, 372 s |
| slow | 51.30 | 0.602 ns, 2.79 ns, −26.9 % | 0.124 ns, 2.65 ns, +6.0 % | 0.602 ns | 23,790, 101 s |
| fast | 43.94 | 0.116 ns, 2.00 ns, +8.2 % | 0.189 ns, 2.35 ns, +4.9 % | 0.189 ns | 30,631, 208 s |

The band settles within about a nanosecond at every corner, against vtune time constants of 189, 207 and 100 ns in
the committed tt, slow and fast sets. At half the step band_tau_s moved by 7 % at tt. The split of the opening edge
between its fast and slow parts moved more, and the closing edge's slow part at fast lies on the fit's lower bound
of 2 ns, so only the fast part is used.

## 13 Design failures and their fixes

The failures below were met in these benches and fixed in the RTL or in the bench, as each row says.

| failure | cause | fix |
|---|---|---|
| lock stayed high through standby (standby_wake and relock_recalibrates) | lock was cleared on the edge after TRACK was left, and in STANDBY the gated clock gives no such edge | the lock detector clears on the edge that leaves TRACK |
| lock declared 7.6 MHz off, with the oscillator out of the lock range (dtc_ends) | out of range the phase walks, the decisions run one way for hundreds of cycles and a window can still balance, and a count within 1 of 1024 lets up to 7.8 MHz through | lock also needs a count window with no 64-decision runaway and no slip (section 8) |
| ALIGN swept for ever with the oscillator just outside its lock range (first tt set of the model, −0.13 MHz) | one code every 3 cycles made a sweep 3072 cycles long, in which the drifting edge moved 500 ps, so each sweep saw only one level and slipped the edge out of reach again | the sweep steps 8 codes, 384 cycles a sweep |
| a band hop in the temperature ramp threw the oscillator out of lock, and the relock timer recalibrated (dev plant, slow) | one band step, measured near FINE's mid-range code, was applied at code 896, where the compressed varactor needs a step about half as large again, so the hop jumped 25 to 37 MHz | each hop's step was measured at the hop's own code at the end of FINE; TRACK has since stopped hopping (section 7.4) |
| the first pulse after standby was lost and the oscillator started at a random phase | en and inj_en rose on the same edge, and pulsegen takes inj_en on the falling edge before the first pulse | en rises one cycle after inj_en in WAKE (wake_order checks it) |
| FINE handed over −5.30 MHz, against 4 MHz (cold_start_tt) | FINE restored its codes from the last hop search, a band away, on the edge that entered INJECT, and 16 cycles (1.4 RC time constants) later the oscillator was still settling | FINE waited 128 cycles at its own codes before INJECT; with no hop search FINE now ends at its own codes (section 5) |
| no lock within 200,000 cycles of the wake (relock_recalibrates) | after the recalibration, lock took about 23,500 cycles of TRACK, because a 4096-cycle count leaves up to 3.9 MHz that the FTL removes at one LSB in 1024 cycles, so the relock timer (4 × 4096 cycles in this case) ran out again | FINE's DAC search is timed to about 1 MHz (section 5) |
| a band hop in TRACK would throw the oscillator out of lock (design review, schematic rdac) | the band switch settles within a nanosecond (section 12.6) and vtune in hundreds of nanoseconds, so a hop spends about 90 reference cycles 30 to 50 MHz off, while the model's plant took both time constants equal and cancelled the two steps | TRACK never hops, and an FTL code at a DAC end recalibrates (section 7.4); the model takes the band's time constant from the band-switch run |
| the unit testbench failed "accumulator holds at full scale" (make rtl-test, 622 passed, 1 failed) | a bring-up at code 1023 with the FTL climbing now recalibrates, as section 7.4 requires | the check became the DAC end test at both ends, with ftl_en low holding an end code in TRACK |
| dac_end_recalibrates never reached BAND and ended locked at −7.36 MHz (first set-up of the case) | the ramp followed the needed code, which stops at 1023, so once past the end it ran to 105 °C at one cycle a step and left the FTL about 50 codes behind | the ramp stops once code 1023 falls 0.5 MHz short, and the case waits up to 30,000 cycles for the FTL |
| a DAC end recalibrated again and again, four times in 200,000 cycles (dac_end_recalibrates) | BAND counted at the dac register's code (999, from the case's bring-up) and kept the band that had run out of range, and FINE's result at the top passed its check within one count, so TRACK reached code 1023 again on its first cycle | a FINE result within 64 codes of a DAC end moves once to the neighbouring band and searches again (section 5) |

## 14 Limitations

Both ramps hold one band on the present sets (band 4 at slow and band 10 at fast, section 12.3), with codes 565 to
575 and 489 to 623 along the way. A set whose band cannot hold the whole range fails the ramp's check of the codes,
since TRACK would recalibrate there.

The committed plant sets still carry a band_tau_s equal to vtune's time constant (189, 207 and 100 ns), because
they were fitted before the band-switch run. The logic waits 32 cycles (256 ns) after each code change in BAND and
FINE, and on the tt set the band's remaining settling then moves a count by about 0.02 of a cnt edge.

The relock timer also runs after a recalibration, so a relock limit shorter than a calibration's own lock time would
recalibrate again.

The model's own TRACK (model/loop.py) hops no band either, and counts an FTL code at a DAC end as a loss of lock.

The temperature ramps follow the FTL's slew (1 DAC step in 1024 cycles) along the codes that tracking needs. The
whole bench took 549 s of cocotb CPU time on the three sets (signoff sim, section 12.3), within the bench's 30
minutes. The ramp runs one way, from −40 to 105 °C, and not back.

relock_recalibrates needs a step of 87 °C on the tt set to leave its lock range 1.5 times over, so it starts at
18 °C. A set whose drift cannot do that within −40 to 105 °C fails the case as a set-up that cannot run.

Lock cannot be declared closer to 32 × f_ref than the FTL's dead zone, where the drift of one skipped pulse (about
2 ps per MHz) is smaller than the align loop's hunting of one DTC step.

cnt is not an input of the co-simulation wrapper, which ties it low, so the transistor loop runs exercise neither the
watchdog nor lock detection. The gated clock is an AND of ref with a register on ref's falling edge, which the flow
must time as a gated clock. The logic has not been through the OpenROAD flow.
