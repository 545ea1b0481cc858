# ilcm_ctrl loop logic

## 1 Design

ilcm_ctrl (rtl/ilcm_ctrl.sv) is the part of the control that acts while the loop runs. It is clocked by the 125 MHz
reference and holds the align loop on the DTC code, the frequency-tracking accumulator (FTL) that drives the rdac,
the LFSR that picks the skipped injection pulse, the DTC slip rule and the release of the divider reset. The
sequencer, band search, lock detection and register block are not built yet. Their values reach ilcm_ctrl as
presets and enables, so the ports are already in place for them.

Cycle n is ref rising edge n, counted from the first edge after reset. The detector compares div with refd just after
each ref edge and its latch holds the result, so early sampled at edge n is the decision made at refd edge n−1.

## 2 Ports

The ports of ilcm_ctrl are listed below. Every code is CMOS, 0 or vdd.

| port | dir | width | function |
|---|---|---|---|
| clk | in | 1 | ref, 125 MHz |
| rst_n | in | 1 | reset, asserted asynchronously, released on the second ref rising edge |
| early | in | 1 | detector decision, 1 when div was already high at refd's rising edge |
| preset_band | in | 4 | band index 0 to 15 |
| preset_dac | in | 10 | FTL integer part, the rdac code |
| preset_frac | in | 6 | FTL fraction |
| preset_dtc | in | 10 | DTC code |
| preset_wcode | in | 2 | pulse width code |
| preset_lfsr | in | 8 | LFSR seed (0 is replaced by 1) |
| preset_div_release | in | 8 | active edge on which div_rst is released |
| preset_track_cycle | in | 8 | first active cycle whose decision is used and whose pulse may be skipped |
| preset_slip_codes | in | 10 | DTC codes in 500 ps |
| preset_slip_margin | in | 10 | DTC codes in 50 ps, the slip threshold at either end |
| align_en, ftl_en, skip_en, slip_en | in | 1 each | loop enables |
| band | out | 15 | thermometer code, band[i] = 1 for i below the band index |
| dac | out | 10 | rdac code |
| dtc | out | 10 | DTC code |
| wcode | out | 2 | pulse width code |
| inj_en | out | 1 | 0 omits the next injection pulse |
| slip | out | 1 | one-cycle pulse, each rising edge swallows one 2 GHz cycle in tspc16 |
| div_rst | out | 1 | holds tspc16 with div low |
| en | out | 1 | 1, standby comes with the sequencer |

## 3 Timing

Every output is a register output. The table below gives the edge that loads each one and the edge at which the loop
uses it.

| output | loaded on | used by |
|---|---|---|
| dtc | ref falling edge, about 4 ns after the decision's rising edge | refd of the next rising edge |
| inj_en | ref rising edge n | pulsegen retimes it on the falling edge, so it sets the pulse at edge n+1 |
| dac | ref rising edge | rdac, through its 5 MHz filter |
| slip | ref rising edge, high for one cycle | tspc16 |
| div_rst | ref rising edge preset_div_release | tspc16, whose first div edge follows within one 2 GHz cycle |
| band, wcode | hold their presets | tank, pulsegen |

A DTC step decided at edge n is on the pins at the falling edge that follows and moves refd at edge n+1. The decision
from that refd is sampled at edge n+2, so the align loop has two cycles of latency.

## 4 Skip and decisions

Cycles are grouped in windows of 16 from cycle 0. Window w omits the pulse of cycle 16w + (L(w) mod 16), where L(0) is
the seed and L(w+1) follows from L(w) through x^8 + x^6 + x^5 + x^4 + 1 (shift left, the new bit 0 is the XOR of bits 7,
5, 4 and 3). With the default seed 0x53 the skipped cycles are 3, 23, 46, 61 and 75. Every seed therefore puts one skip
in each of cycles 0 to 15 and 16 to 31. Slots of adjacent windows can fall on cycles 15 and 16, back to back.
A slot before preset_track_cycle keeps its pulse, and no decision is used before that cycle, because div does not run
and the DTC has not met its edge until then. The sequencer's TRACK state will drive this later.

To omit the pulse at edge s, inj_en is low from edge s−1 to edge s. The pulse before s+1 then follows an extra cycle of
drift, and the decision sampled at edge s+2 is the FTL decision. Every other decision is an align decision. The signs
are given below.

| decision | early = 1 (div early, oscillator fast) | early = 0 |
|---|---|---|
| align | DTC code − 1 | DTC code + 1 |
| FTL | accumulator − 1 LSB of the fraction | accumulator + 1 LSB of the fraction |

The FTL decision never steps the DTC, and an align decision never touches the accumulator. Both saturate at their
ends.

## 5 Frequency tracking

The accumulator is 16 bits wide, the 10 rdac bits above 6 fraction bits. With one FTL decision per 16 cycles, the DAC
moves at most one LSB in 1024 cycles (8.19 µs), which makes the loop's bandwidth f_ref / (16 × 2^6 × 2π) = 19.4 kHz.
A 40-cycle transistor run therefore shows the FTL in the fraction bits only.

## 6 Slip

With slip_en set, a DTC code at or below preset_slip_margin (refd too early) issues one slip pulse and adds
preset_slip_codes to the code on the same edge, since the swallowed cycle moves div 500 ps later. A code within
preset_slip_margin of 1023 issues 15 slip pulses, one cycle high and one low, which move div 500 ps earlier modulo the
8 ns period. The code drops by preset_slip_codes on the edge of the last pulse. No decision is used during the pulse
train or at the two edges after its last pulse, because the decision sampled one edge after the slip still saw the old
div edge and tspc16 may act one cycle late.

## 7 Reset

rst_n clears a two-stage synchroniser, whose output (hold) lasts until the second ref rising edge after rst_n rises.
While hold is asserted, every output shows its preset directly and the code registers load their presets, so no
output is ever unknown once rst_n has fallen. Active edge 0 is the first rising edge after hold falls. div_rst is
high through reset and until active edge preset_div_release. tspc16 launches div's first rising edge on the first
2 GHz edge after the release, so div then rises a fixed delay after that ref edge, inside the DTC's range.

## 8 Co-simulation in ngspice

### 8.1 Wrapper

benches/loop_logic.sv wraps ilcm_ctrl with only the ports that a deck needs. It releases its own reset 1 ps into the
run, so ref rising edges 0 and 1 are held and cycle 0 is ref rising edge 2. ref must start low. The presets are
module parameters, listed in the table below with their defaults.

| parameter | default | sets |
|---|---|---|
| BAND | 8 | preset_band |
| DAC | 512 | preset_dac |
| FRAC | 0 | preset_frac |
| DTC | 512 | preset_dtc |
| WCODE | 1 | preset_wcode |
| LFSR | 8'h53 | preset_lfsr |
| DIV_RELEASE | 2 | preset_div_release |
| SLIP_CODES | 770 | preset_slip_codes |
| SLIP_MARGIN | 77 | preset_slip_margin |
| ALIGN_EN, FTL_EN, SKIP_EN, SLIP_EN | 1 | the enables |
| TRACE | "logic_trace.txt" | trace file, relative to the run folder |

### 8.2 Compiling

The wrapper is compiled into the folder where ngspice runs, which for benches/spice.py is the run folder:

    iverilog -g2012 -s loop_logic -o RUN/loop_logic.vvp \
        -P loop_logic.DTC=430 -P 'loop_logic.TRACE="trace_tt.txt"' \
        benches/loop_logic.sv rtl/ilcm_ctrl.sv

The -s option is needed because the ivlng module connects to the first root module that it finds. A string parameter
keeps its double quotes inside single quotes. The plusarg route does not work, because ngspice rejects a sim_args
string that holds an equals sign. Both files carry `timescale 1ps / 1ps`, and the Icarus time unit is also the step
in which d_cosim advances Icarus.

### 8.3 Instance

The logic sits between an adc_bridge and a dac_bridge, and kit buffers (sg13g2_buf_1, pins X A VDD VSS) give the
outputs real edges. Every bridge and d_cosim delay must be set, because each defaults to 1 ns. The lines of
benches/cosim_check.sp are:

    aref   [ref early] [d_clk d_early] to_logic
    .model to_logic adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
    alogic [d_clk d_early] [d_band14 ... d_band0 d_dac9 ... d_dac0 d_dtc9 ... d_dtc0
    +       d_wcode1 d_wcode0 d_inj_en d_slip d_div_rst d_en] loop_logic
    .model loop_logic d_cosim (simulation="ivlng" sim_args=["loop_logic.vvp"] delay=1p)
    aout   [d_band14 ... d_en] [a_band14 ... a_en] from_logic
    .model from_logic dac_bridge (out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
    xinj_en inj_en a_inj_en vdd vss sg13g2_buf_1

d_cosim splits the module's ports into an input vector and an output vector, each in declaration order, and lists
every bus MSB first. ngspice therefore sees two inputs (clk, early) and 41 outputs in the order band[14:0], dac[9:0],
dtc[9:0], wcode[1:0], inj_en, slip, div_rst, en. d_cosim drives every output low until Icarus sets it, and Icarus
sets them all at time zero. The adc_bridge places an edge within one time step of its crossing, so the deck's
maximum step bounds the logic's timing error.

### 8.4 Trace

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

## 9 Verification

tb/ctrl_tb.sv tests ilcm_ctrl alone and prints a pass and fail count. It covers the skip slot of every window against
its own LFSR model, the align and FTL signs on 100 cycles of seeded random decisions, the DTC pins moving only on
falling edges, the enables, accumulator saturation, the div_rst release edge, both slip rules and the outputs
during and after reset. It runs with

    iverilog -g2012 -o ctrl_tb.vvp tb/ctrl_tb.sv rtl/ilcm_ctrl.sv && vvp -n ctrl_tb.vvp

and printed 496 passed, 0 failed. Copies of the RTL with the align sign, the FTL sign, the DTC register edge, the FTL
decision edge or the inj_en timing changed each failed between 7 and 128 checks.

benches/cosim_check.sp runs the default wrapper through the chain of section 8.3 for 40 ref cycles, with early high
through ref edge 19 and low after it, and decodes the buffered pins. It prints cosim_errors, the number of figures
that differ from the values that the rules above give. The results at tt (trap, 20 ps maximum step, 72 s of CPU)
are listed below.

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
| div_rst fall after ref fall (div_rst_delay_ps) | below 200 ps | 72 ps |
| cosim_errors | 0 | 0 |

The deck needs loop_logic.vvp, compiled with default parameters, in its run folder. The trace of this run matched,
line for line, a run of the same wrapper in Icarus alone.

## 10 Limitations

The sequencer, band search, lock detection, watchdog and register block are not built, and en is tied high. The
slip timing assumes that tspc16 swallows its cycle before the div edge near the next ref rising edge. slip rises just
after a ref rising edge, close to div's own rising edge, so tspc16 must take slip in safely at any phase. The logic has
not been through the OpenROAD flow. A generic Yosys synthesis gives 729 cells and no latches.
