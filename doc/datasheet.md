# ilcm: 2 GHz four-phase injection-locked clock multiplier, IHP SG13G2

## 1 Description

ilcm is the receive clock of a four-lane serial receiver. It multiplies a 125 MHz reference by 16 and delivers four
2 GHz CMOS clocks 125 ps apart (clk0, clk90, clk180, clk270), each driving a lane's 60 fF. A gain-boosted LC
oscillator at 4.0 GHz is injection-locked to every rising edge of the reference through a short pulse on an NMOS
switch across the tank, and a CML divide-by-two gives the four phases. Because each pulse corrects only a share β of
the oscillator's phase error, the free-running frequency must stay near 32 × f_ref. A digital frequency-tracking loop
(FTL) holds it there through a 10-bit resistor DAC on the varactor, using the same bang-bang detector that aligns the
divided clock with the reference.

```
ref ─┬─► pulsegen ─ inj ─► injpair ═╗           band[14:0]     vtune ◄── rdac ◄── dac[9:0]
     │      ▲ wcode, inj_en          ║  coil ═══╬═ tank ═══════╩═ capacitor bank + varactor
     │      │                        ╚═ tank_p/n╬═ gblc (A-cells, Gm-cells on shared tails)
     │      │                                   ╠═► quaddiv ─► 4 × cml2cmos ─► clk0/90/180/270 (60 fF each)
     │      │                                   ╚═► quaddiv ─► cml2cmos ─► tspc16 ─► div, cnt
     └─► dtc ── refd ─► bbpd ◄── div
         ▲ dtc[9:0]     │ early
         └──────── ilcm_ctrl (SystemVerilog on ref): sequencer, band search, align loop, skip LFSR, FTL, lock
bias: vref (0.30 V, on in standby) for the tank's DC and the rdac; currents for gblc, both quaddivs and the buffers
```

The oscillator core (gblc) follows "A 167 uW 915 MHz Gain-Boosted LC VCO", section II.A. In each half an inverter
gain cell (the A-cell) amplifies the tank voltage onto the gates of the Gm-cell, whose current returns to the tank
through a coupling capacitor (doc/notes/vco.md section 1.2). Sixteen bands of switched MIM capacitors set the coarse
frequency, and an NMOS varactor on vtune sets the fine frequency. A second quaddiv
and a CML-to-CMOS buffer feed tspc16, which divides the 2 GHz clock by 16 to div (125 MHz) and by 64 to cnt. A
digitally trimmed delay (dtc) moves the reference's copy refd, and a StrongARM detector (bbpd) tells whether div
rose before refd.

The IP supply is 1.2 V ±5 % over −40 to 105 °C. The analog top is cells/ilcm.sp and the control logic is
rtl/ilcm_ctrl.sv. The quadrature divider is drawn (layout/quaddiv.py), and every other block is a hand-written
schematic with estimated wire loads.

## 2 Operation

After reset the sequencer calibrates and locks without help. It holds the bias on for 20 reference cycles, then
searches the bands with injection off by counting cnt edges against the reference, and searches the DAC until the
free-running frequency is within 4 MHz of 32 × f_ref. It then turns injection on, resets tspc16 and sweeps the DTC
until the detector sees div's rising edge, and enters TRACK. In TRACK the align loop steps the DTC on each decision,
and on one cycle in 16, chosen by an LFSR, the pulse is skipped. The decision after a skipped pulse gives the sign of
the frequency error and steps the FTL accumulator, whose integer bits drive the DAC. Lock is declared when the DTC is
clear of its ends, both loops' decisions balance and a 4096-cycle count of cnt is within one of 1024.

The states are listed below. doc/notes/logic.md gives each state's rules in full.

| state   | action                                                         | leaves when                           |
|---------|----------------------------------------------------------------|---------------------------------------|
| BIAS    | bias on, everything else off                                   | 20 cycles                             |
| BAND    | injection off, binary band search on cnt counts                | five counts                           |
| FINE    | binary search on the DAC                                       | within 4 MHz, or CAL_FAIL             |
| INJECT  | injection on                                                   | 16 cycles                             |
| ALIGN   | tspc16 reset and released, DTC sweep for div's rising edge     | rising edge found                     |
| TRACK   | align loop, FTL, skip, slips at the DTC ends, lock detection   | standby, loss of lock                 |
| STANDBY | gblc, quaddivs, buffers, tspc16 and bias tails off, vtune held | standby bit cleared                   |
| WAKE    | bias and oscillator on with injection at once                  | 16 cycles, then ALIGN                 |
| CAL_FAIL| status bit set, injection on at the last good codes            | restart by register                   |

Loss of lock (an align loop that runs one way for 64 decisions, a count miss, or the watchdog seeing no reference
edge for four cnt cycles) clears lock and returns to ALIGN. An FTL code that reaches either DAC end, or a relock that
does not reach lock within the relock_limit register's time, recalibrates from BAND.

## 3 Pins

The IP's pins are listed below. The analog top and the logic are joined by the internal nets of table 3.2.

### 3.1 IP pins

| pin                     | dir   | width | function                                              |
|-------------------------|-------|-------|-------------------------------------------------------|
| ref                     | in    | 1     | 125 MHz reference, CMOS level                         |
| rst_n                   | in    | 1     | reset, asserted low asynchronously                    |
| reg_write               | in    | 1     | register write, taken on ref's rising edge            |
| reg_address             | in    | 5     | register address                                      |
| reg_write_data          | in    | 16    | write data                                            |
| reg_read_data           | out   | 16    | read data of reg_address                              |
| clk0, clk90, clk180, clk270 | out | 4   | lane clocks at 2 GHz (I, Q, Ib, Qb), 60 fF each       |
| lock                    | out   | 1     | lock status                                           |
| cal_fail                | out   | 1     | calibration failed                                    |
| vdd, vss                | power | 2     | 1.2 V supply and ground                               |

### 3.2 Nets between ilcm_ctrl and the analog top

The ports of ilcm_ctrl are listed below. Every analog control is a CMOS level.

| port | dir | width | function |
|---|---|---|---|
| clk | in | 1 | ref, 125 MHz |
| rst_n | in | 1 | reset, asserted asynchronously, released on the second ref rising edge |
| early | in | 1 | detector decision, 1 when div was already high at refd's rising edge |
| cnt | in | 1 | tspc16's count output, f_osc / 128 |
| reg_write | in | 1 | register write, taken on ref's rising edge |
| reg_address | in | 5 | register address |
| reg_write_data | in | 16 | write data |
| reg_read_data | out | 16 | read data of reg_address, combinational |
| band | out | 15 | thermometer code, band[i] = 1 for i below the band index |
| dac | out | 10 | rdac code, the FTL's integer bits |
| dtc | out | 10 | DTC code, registered on ref's falling edge |
| wcode | out | 2 | pulse width code |
| inj_en | out | 1 | 0 omits the pulse at the next edge |
| slip | out | 1 | each rising edge swallows one 2 GHz cycle in tspc16 |
| div_rst | out | 1 | holds tspc16 with div and cnt low |
| en | out | 1 | 0 is standby |
| lock | out | 1 | lock status, cleared at once by the watchdog |
| cal_fail | out | 1 | the sequencer is in CAL_FAIL |

## 4 Registers

The register map is given below. Writable registers reset to the module's RESET_ parameters, whose defaults are
shown. A write to a code register sets the start of a bring-up (doc/notes/logic.md section 10), and the live codes are
read at their own addresses.

| address | name | access | reset | function |
|---|---|---|---|---|
| 0 | control | rw | 0x0078 | bit 0 restart (write 1, reads 0), 1 standby, 2 bringup, 3 align_en, 4 ftl_en, 5 skip_en, 6 slip_en |
| 1 | status | ro, w1c | 0 | bit 0 lock, 1 lost (sticky), 2 cal_fail, 3 ref_lost (watchdog), 4 recalibrated (sticky), 11:8 state |
| 2 | band | rw | 8 | band index of a bring-up, and the last good band after a restart |
| 3 | dac | rw | 512 | DAC code of BAND (its mid-frequency code) and of a bring-up |
| 4 | frac | rw | 0 | FTL fraction of a bring-up |
| 5 | dtc | rw | 512 | DTC code of a bring-up |
| 6 | wcode | rw | 0 | pulse width code |
| 7 | lfsr | rw | 0x53 | skip LFSR seed (0 is replaced by 1) |
| 8 | slip_codes | rw | 770 | DTC codes in 500 ps. The reset value suits an earlier DTC, and software writes round(500 ps / DTC gain), 625 at tt (section 5.4). |
| 9 | slip_margin | rw | 77 | DTC codes in 50 ps, the slip threshold at either end and the lock margin. Software writes round(50 ps / DTC gain), 63 at tt (section 5.4). |
| 10 | div_release | rw | 2 | bring-up cycle on which div_rst is released |
| 11 | track_cycle | rw | 0 | first bring-up cycle whose decision is used and whose pulse may be skipped |
| 12 | relock_limit | rw | 16 | time without lock before recalibration, in units of 4096 cycles, 0 never |
| 16 | band_live | ro | | band index |
| 17 | dac_live | ro | | DAC code |
| 18 | frac_live | ro | | FTL fraction |
| 19 | dtc_live | ro | | DTC code |
| 20 | count_live | ro | | last window count of cnt edges |

State codes are 0 BIAS, 1 BAND, 2 FINE, 3 INJECT, 4 ALIGN, 5 TRACK, 6 STANDBY, 7 WAKE and 8 CAL_FAIL.

## 5 Characteristics

Every figure below comes from the schematic with the kit's models, junction areas and estimated wire loads, or from
the model fitted to schematic block runs where the run says so, except where a run names the extracted quaddiv. The
corners are tt (1.2 V, 27 °C), slow (ss, 1.14 V, 105 °C) and fast (ff, 1.26 V, −40 °C). signoff/pending lists every
row of the specification that is not met, with its reason.

### 5.1 Sign-off rows

The rows of the specification and the project's own rows are listed below with their figures at the three corners.
Every figure comes from `signoff run signoff/ilcm.toml` in the clean-clone CI run of 2026-12-23 on commit 2a24691
(empty HOME), whose benches simulate the extracted quaddiv and the schematic of every other block, unless the run
column says otherwise. The schematic's figure from an earlier CI run of the same day (commit e27d138, before the
quaddiv was drawn) stands in parentheses where the extracted divider moved it.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| range_low | at most 3.90 GHz | 3.543 (3.582) | 3.375 (3.396) | 3.693 (3.735) | osc bench |
| range_high | at least 4.10 GHz | 4.389 (4.470) | 4.315 (4.389) | 4.459 (4.536) | osc bench |
| band_overlap | at least 10 % | 163.3 | 224.4 | 135.6 | osc bench |
| phase_balance | at most 5 % | 0.37 | 2.20 | 1.45 | osc bench |
| startup_condition | at most 25 % | 6.32 | 3.11 | 6.06 | osc bench |
| startup_margin | at least 2 | 7.22 | 2.27 | 20.8 | osc bench |
| quad_error (30 samples, 3σ) | at most 2.5° | 5.88, missed (6.35) | | | quad bench, 30 fixed-seed samples at tt |
| quad_error_corners | at most 2.5° | 0.197 (0.007) | 0.211 (0.008) | 0.182 (0.002) | quad bench, no mismatch |
| duty_low, duty_high (30 samples, 3σ) | 48 to 52 % | 49.48, 51.56 | | | quad bench, 30 fixed-seed samples at tt |
| duty_low_corners, duty_high_corners | 48 to 52 % | 50.47, 50.48 | 51.38, 51.39 | 49.25, 49.26 | quad bench, no mismatch |
| duty_low_cold, duty_high_cold (project's rows) | 48 to 52 % | | 49.04, 49.08 at −40 °C (48.74, 48.76) | | quad bench at ss, 1.14 V, −40 °C |
| ref_spur | at most −40 dBc | −52.92 | −52.72 | −52.79 | spur bench |
| ref_spur_stretch (stretch) | at most −45 dBc | −52.92 | −52.72 | −52.79 | spur bench |
| jitter (model) | at most 1.5 ps | 0.230 | 0.267 | 0.228 | model bench, model fitted to block runs (section 5.3) |
| relock (model) | at most 200 ns | 135.2 (144.0) | 63.1 (455.8, missed) | 112.7 (107.2) | model bench |
| lock_tt, lock (settling runs) | at most 5 ps | 0.203 (0.374) | 0.761 (7.30, missed) | 0.086 (0.117) | loop bench, settling runs (section 5.2) |
| ftl_sign (settling runs) | 1 | 1 | 0, missed | 1 | loop bench, settling runs |
| lock_transistor_count (transistor run) | 0 slips | 0 | 0 | 0 | loop bench, transistor run |
| lock_transistor_correction (transistor run) | at most 50 % | 22.6 (25.6) | 11.4 (18.1) | 26.8 (33.2) | loop bench, transistor run |
| power (transistor run) | at most 20 mW at tt | 17.83 (17.07), 25.8 with the logic's 7.96 | 14.04 | 22.36 | loop bench, transistor run, the IP supply without the logic; the logic's figure from the flow bench (section 5.6) |
| model_agreement (transistor run) | at most 20 % | 23.1, missed (26.6) | 12.2 (19.0) | 27.0, missed (33.4) | loop bench, transistor run against the model's step response |
| inject_width_tt (project's row) | 35 to 70 ps at tt | 36.24 | | | inject bench |
| inject_beta_tt (project's row) | at least 0.3 at tt | 0.445 | | | inject bench, β at the FTL's lock point |
| logic_bench (failures) | 0 | 0 | | | logic bench, cocotb around the three fitted plant sets |
| logic_reset (unknown bits) | 0 | 0 | | | logic bench |
| route, slack_slow, slack_fast | 0, at least 0 ns | 0, 0.117 ns, 0.103 ns | | | flow bench, routed layout (section 5.6) |
| standby_power (stretch) | at most 50 µW | 286.1 | 253.4 | 349.5 | standby bench |

The run ended SIGNOFF OPEN, with quad_error, ftl_sign at slow and model_agreement at tt and fast missed and listed in
signoff/pending, and every planted fault caught. The three missed rows are analysed in doc/notes/out_of_reach.md.

### 5.2 Loop bench runs

The loop bench runs in the two-run form at each corner. Its settling runs hold a behavioural phase-domain tank and
dividers, fitted at that corner to the same script's block runs, with every other block as transistors and the logic
in d_cosim, preset to +2 MHz and to −2 MHz. Its transistor run holds every block as transistors, starts near lock,
steps the reference 20 ps late at edge 7 and runs ten reference cycles after it. Over those cycles the logic would
move only the DTC, whose code reaches the detector and never the tank, so the transistor run holds no logic. Each of
the logic's lines sits on a kit tie cell (sg13g2_tiehi or sg13g2_tielo) at its preset, and the deck has no XSPICE
part (doc/notes/loop.md section 4.0). The figures below come from the clean-clone CI run of 2026-12-23 on commit
2a24691, on the extracted quaddiv.

| figure | tt | slow | fast |
|---|---|---|---|
| lock_err_ps, +2 MHz / −2 MHz preset | 0.203 / 0.153 | 0.201 / 0.761 | 0.034 / 0.086 |
| ftl_sign | 1 | 0, the −2 MHz preset starts at the edge of the lock range | 1 |
| cycle_slips, step_left_pct | 0, 22.6 % | 0, 11.4 % | 0, 26.8 % |
| power_mw | 17.83 | 14.04 | 22.36 |
| model_agree_pct | 23.1, missed | 12.2 | 27.0, missed |
| transistor_preroll_change_ps (at most 1 aimed) | 0.14 | 0.93 | 0.35 |
| fitted β, lock range | 0.408, −3.21 to +9.14 MHz | 0.352, −1.86 to +7.72 MHz | 0.474, −7.13 to +5.99 MHz |
| transistor run, steps and CPU | 44 377, 709 s | 37 798, 594 s | 42 859, 721 s |
| settling runs, steps (+2 / −2 MHz) | 20 734 / 21 062 | 19 164 / 19 403 | 22 477 / 22 548 |
| whole bench, wall and CPU (bench_wall_s, bench_cpu_s) | 22 min 12 s, 2384 s | 18 min 41 s, 1985 s | 21 min 7 s, 2323 s |

The transistor run's error still moves after the step where the model's response has settled, and passes the
pre-step lock point, which sets model_agree_pct (doc/notes/loop.md section 4.2, doc/notes/out_of_reach.md section 3).
At slow the −2 MHz preset starts at −1.89 MHz against the fitted lock edge of −1.86 MHz, so its FTL decisions read a
tank at the edge of lock, although the run ends locked within 0.76 ps (R13).

### 5.3 Jitter by source

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter is an estimate.
The model bench takes the oscillator's impulse sensitivity from 32 charge kicks in one transient and the device noise
from .noise at eight points of the cycle, shapes the oscillator's timing noise with the injection high-pass, and adds
the lines below in power (doc/notes/model.md section 3). The jitter integral runs from 10 kHz to 100 MHz at the
2 GHz lane clock.

The lines below come from the model bench in the clean-clone CI run of 2026-12-23 on commit 2a24691, the model
fitted at each corner to block runs on the extracted quaddiv and the schematic of every other block.

| line (ps rms) | tt | slow | fast |
|---|---|---|---|
| reference (stated source) | 0.199 | 0.182 | 0.218 |
| pulse generator | 0.012 | 0.018 | 0.008 |
| oscillator after the injection high-pass | 0.104 | 0.179 | 0.058 |
| dividers and lane buffer | 0.045 | 0.063 | 0.034 |
| FTL dither | 0.021 | 0.043 | 0.001 |
| total, rj_ps (at most 1.5) | 0.230 | 0.267 | 0.228 |
| β at the FTL's lock point | 0.408 | 0.352 | 0.474 |
| free-running phase noise at 1 MHz (dBc/Hz) | −111.3 | −108.0 | −113.6 |

### 5.4 Block figures

The figures below come from each block's own bench, in the clean-clone CI run of 2026-12-23 on commit 2a24691 or
by hand on the schematic with `signoff sim` or the bench's own command, as the run column says. The notes in doc/notes/ give each run in full.

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| band edges over 16 bands (GHz) | 3.543 to 4.389 | 3.375 to 4.315 | 3.693 to 4.459 | osc bench in the CI run on commit 2a24691, extracted quaddiv |
| supply pushing at fixed codes (at most 20 MHz/V) | 209 MHz/V | 284 MHz/V | 191 MHz/V | osc bench in the same CI run, open (R16) |
| gblc power (3.0 mW allotted) | 6.08 mW | 4.08 mW | 9.45 mW | osc bench in the same CI run |
| quaddiv power, each (2.5 mW allotted) | 3.23 mW | 2.70 mW | 3.80 mW | quad bench in the same CI run, no mismatch |
| relock lines: bias, vtune, start-up, settling (ns) | 13.9, 0, 9.3, 112 | 21.0, 0, 10.1, 32 | 10.2, 0, 6.5, 96 | model bench in the same CI run |
| injection switch's conductance integral over a width code 0 pulse | 0.301 S·ps | 0.244 S·ps | 0.367 S·ps | inject bench by hand (r7_injector.py, doc/notes/injection.md) |
| width code 0 pulse, width from the switch's turn-on | 36.2 ps | 47.6 ps | 29.0 ps | inject bench by hand |
| injection lock range at width code 0, β at the FTL's lock point | −2.01 to +10.41 MHz, 0.46 | +0.13 to +10.41 MHz, 0.28 | −5.72 to +7.14 MHz, 0.45 | inject bench by hand, open (R13, R22) |
| vref and gblc's current 50 ns after wake, against their values 2 µs after it | −0.112 mV, −0.020 % | −0.103 mV, −0.015 % | −0.112 mV, −0.023 % | bias_restart.py by hand (doc/notes/support.md 2.6) |
| bias restart after wake | 12.3 ns | 19.2 ns | 9.5 ns | bias_restart.py by hand |
| vtune's hold filter, time constant | 16.1 µs | 19.5 µs | 13.0 µs | model bench by hand (rdac wake deck, doc/notes/model.md 3.2) |
| free-running phase noise at 100 kHz, 1 MHz, 10 MHz (dBc/Hz) | −78.5, −111.3, −133.1 | −75.3, −108.0, −128.5 | −81.5, −113.6, −139.5 | model bench in the same CI run |
| vtune's share of the free-running phase noise at 1 MHz | 0.35 | 0.10 | 0.72 | the same model runs |
| rdac major carry (511 to 512), peak on vtune and settling to half an LSB | 0.507 mV, 12.0 µs | | | rdac_steps.py by hand |
| tank band switch, time constant and band step | 0.32 ns, 48.0 MHz | 0.60 ns, 51.3 MHz | 0.19 ns, 43.9 MHz | band_switch.py by hand |
| quaddiv swing at ss, 1.14 V, −40 °C (at least 340 mV) | | 367 mV | | quad bench by hand at the cold crossing |
| lane buffer delay spread a path under mismatch (0.7 ps aimed) | about 2 ps | | | buffer_spread.py by hand (doc/notes/divider.md) |
| DTC gain (range / 1023) and largest step, range | 0.800 and 0.875 ps, 818 ps | 0.854 and 0.897 ps, 874 ps | 0.731 and 0.811 ps, 748 ps | dtc bench by hand on the schematic (make r2, doc/notes/timing.md section 4.1) |
| detector offset | 16.8 ps | 21.9 ps | 13.8 ps | benches/bbpd_offset.py on earlier cells |
| logic: unit testbench, reset unknowns, synthesis | 646 checks passed, 0 of 7080 bits, no latch | | | make rtl-test, make reset-test, make synth |
| logic: temperature ramps −40 to 105 °C | | 12 704 cycles, band 4 throughout, no loss of lock | 161 540 cycles, band 10 throughout, no loss of lock | logic bench by hand (RTL around the model's plant sets) |

### 5.5 The drawn quadrature divider

layout/quaddiv.py draws the quaddiv from the kit's PCells (doc/notes/layout.md), and signoff/quaddiv.toml signs it off
as a block of its own. In `signoff run signoff/quaddiv.toml` in the clean-clone CI run of 2026-12-23 on commit
2a24691 the kit's KLayout deck found no error, netgen matched the extracted layout's 31 devices and 10 ports to
cells/quaddiv.sp, extraction found 211 fF of wiring, and the divide bench, driven through the input coupling from a
tank-like source and loaded with its lane buffers, divided by two up to the frequencies below. The run ended
SIGNOFF PASS, and LVS caught the planted missing via. The area is 3188 µm².

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| fmax_ghz, extracted (at least 4.6 GHz) | 6.16 | 5.16 | 6.69 | divide bench in that run |
| fmax_ghz, schematic with no wire load | 7.25 | 6.41 | 7.63 | divide bench, `signoff sim signoff/quaddiv.toml divide --schematic` by hand |

The benches of signoff/ilcm.toml take the extracted netlist in place of the schematic. The figures that it moved at
tt are given below beside the schematic's, the extracted ones from `signoff sim signoff/ilcm.toml BENCH --corner tt`
by hand on the tree of commit 957596d and the schematic ones from the CI run on commit e27d138. The relock figure also moved with the
model bench's wake fit, which now takes the wake deck's own settled frequency (doc/notes/model.md section 4).

| figure at tt | extracted quaddiv | schematic | bench |
|---|---|---|---|
| quad_err_deg, no mismatch | 0.198 | 0.007 | quad |
| duty_min_pct, duty_max_pct, no mismatch | 50.46, 50.47 | 50.33, 50.34 | quad |
| lock_err_ps (settling runs) | 0.091 | 0.374 | loop |
| step_left_pct, power_mw, model_agree_pct (transistor run) | 22.6, 17.83, 23.1 | 25.6, 17.07, 26.6 | loop |
| bench_wall_s of the loop bench | 1182 | 900 | loop |
| rj_ps, relock_ns | 0.230, 135.2 | 0.226, 144.0 | model |

### 5.6 The control logic's implementation

ilcm_ctrl goes through the stock OpenROAD flow on ihp-sg13g2 (flow/, doc/notes/flow.md), repaired at the slow and
fast corners and then timed one corner at a time on the flow's own extraction of the routed design with a derate of
0.95 early and 1.05 late. The figures below come from the flow bench in the clean-clone CI run of 2026-12-23 on
commit 2a24691 (NUM_CORES 2, 607 s of flow wall time), on the routed layout, and two runs by hand with `signoff sim`
gave the same figures.

| figure | value | limit |
|---|---|---|
| route_violations (DRC and antenna after detailed routing) | 0 | 0 |
| slack_slow_ns (setup 0.938 ns, hold 0.117 ns) | 0.117 ns | at least 0 |
| slack_fast_ns (setup 1.823 ns, hold 0.103 ns) | 0.103 ns | at least 0 |
| cells, fill cells aside | 4108 (392 flip-flops) | |
| core | 300 µm square, 58 % of it cell area | |
| power at typical (1.2 V, 25 °C) | 7.96 mW | 0.5 mW allotted |

The power figure assumes 0.1 toggles a clock period on every input, with both clocks running and the clock gate open.
The flip-flops take 40 % of it and the clock tree 31 %, so most of it is the clocking of 392 registers at 125 MHz
whatever the activity. Added to the transistor run's 17.83 mW at tt it gives 25.8 mW against the 20 mW of the power
row, which is listed in signoff/pending (power_with_logic).

## 6 Plots

The tuning curves of every band at the three corners are drawn below.

They come from `make tuning-curves` by hand on this tree, free runs of the oscillator at the rdac's output for seven
codes in every band, with every cell from cells/ and the extracted quaddiv, and `make tuning-plot` drew them (doc/notes/vco.md
section 8). The band that holds 4.0 GHz at code 512 is band 6 at tt, 4 at slow and 9 at fast.

![Tuning curves at tt, slow and fast](tuning_curves.png)

The lock transient below was written by `make` (the loop bench at tt by hand on the schematic cells of commit 50ac997, before the quaddiv was drawn, 851 s of
wall), whose figures equal those of the CI run at tt. The transistor run's error passes the model's step response
after edge 10.

![Loop bench at tt](lock_transient.png)

The free-running phase noise by source and the locked jitter lines are drawn below, made by `make phase-noise` from
the model bench's run by hand at tt on the schematic cells of commit 3cc0af5 (the model fitted to schematic block runs,
doc/notes/model.md section 3.2), before the quaddiv was drawn.

![Phase noise by source at tt](phase_noise.png)

The drawn quadrature divider is shown below, from `make layout-plot` on build/layout/quaddiv.gds (doc/notes/layout.md).

![quaddiv layout](layout_quaddiv.png)

## 7 Limits of the estimates

The figures above are simulations of schematics and of one extracted block, and their limits are listed below.

- Random jitter and phase noise are estimates from simulated sensitivities and device noise, because ngspice has no
  periodic noise analysis. The loop runs themselves are noiseless, so their lock error is a deterministic residue and
  never random jitter.
- The loop is signed off in two runs at each corner. The settling run holds a behavioural oscillator and dividers
  fitted at that corner, and the transistor run covers ten reference cycles after a 20 ps step from near lock. Cold
  start, calibration and temperature ramps are run on the model, whose response differs from the transistor run's by
  the model_agreement row.
- Only the quaddiv is drawn and extracted, with capacitance alone. Every other block carries estimated wire loads and
  junction areas, and the coil is a pi model because the kit has no inductor model.
- Mismatch is taken from 30 fixed-seed samples at tt, so a 3σ figure carries the spread of a standard deviation
  estimated from 30 samples (about 13 % of it).
- The corners pair process with supply and temperature as listed in section 5. The crossings of the ranges (slow and
  cold, fast and hot, passives against transistors) are covered only by `make crossings`, whose results are recorded in
  doc/notes/.
- The reference's phase noise is a stated source, not a measured one.
- Frequencies come from trapezoidal integration at 50 steps a cycle, which runs an LC tank about 0.1 % slow, and every
  run that sets a code or measures a frequency uses the same maximum step as the run it serves.
