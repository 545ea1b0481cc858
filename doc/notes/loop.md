# Loop run notes

## 1 Design of the run

The loop bench (benches/ilcm_bench.py, role loop) closes the whole IP on transistors at one corner. It first finds
the codes that put the loop near lock from block runs at that corner, then runs the ilcm top with the control logic
in d_cosim for 40 reference cycles, and prints lock_err_ps, ftl_sign and power_mw with the CPU time and step count of
every run. Nothing is cached or shared between corners or benches.

The block runs are listed below in the order the script makes them.

| run | deck | gives |
|---|---|---|
| tune_bB_vV | front end (the IP less rdac, dtc, bbpd and logic, with every load the tank sees in the loop), injection off, vtune from a source through the rdac's output network | free-running frequency at band B and vtune V |
| rdac_N | rdac alone, operating point | vtune at DAC code N, for the bisection on the code |
| probe | front end with injection on and the divider released on the logic's edge | where div's rising edge lands after the reference |
| bbpd_round0, bbpd_round1 | nine detectors with div stepped against refd | the time by which div may follow refd and still read early |
| dtc_sweep, dtc_fine | dtc alone, one code a reference cycle | delay against code near the probe's offset |
| loop | the ilcm top, logic in d_cosim, 40 reference cycles | the figures |

The band comes from the two ends of the bank (1/f² is linear in the switched capacitance), then the ends of vtune
in that band, then secant steps on vtune until the frequency is within 0.2 MHz of 32 × f_ref + 2 MHz. The DAC code
is the one whose operating point lies nearest that vtune.

The loop run starts at the operating point with every logic line held at its preset (the logic's lines are unknown
in the operating point otherwise), the tank nodes 40 mV apart, each quaddiv with one output high, and vtune at its
DAC value. The reference has 40 ps edges behind 50 ohm. Its first edge is at 2 ns, and from edge 3 on every edge is
20 ps late, which is the reference phase error of the run. The wrapper holds edges 0 and 1 in reset, the divider is
released on edge 3, and decisions start at edge 6. The probe run has the same reference, release and loads, so its
div edges at edges 11 to 13 give the DTC preset less the detector's own offset. The LFSR seed is chosen so that every
skip falls between edge 14 and edge 29, two or more of them, so that each FTL decision lies inside the run and no
skipped edge lies in the last ten cycles. lock_err_ps is judged on edges 30 to 39. A skip acts on the edge after it,
so a skip at edge 29 still disturbs the judged window (section 4).

Logic outputs pass an inverting dac_bridge (20 ps edges) and a kit inverter (sg13g2_inv_1) to the IP's pins. The
inverter instead of a buffer halves the device count of the 41 lines, because the run's CPU time follows its device
count. Bridge and d_cosim delays are 1 ps, against their 1 ns defaults.

## 2 Measurements

benches/measure.py holds the measurements, with tests in tests/test_measure.py.

| figure | measurement |
|---|---|
| lock_err_ps | peak-to-peak over the last ten reference cycles of the last rising zero crossing of tank_p − tank_n before each pulse time, less the nearest point of the grid that the latest reference edge spans (32 × f_ref). The pulse time of a cycle is its reference edge plus the median pulse delay, so a skipped cycle is measured at the same point. |
| ftl_sign | 1 when every FTL decision in the logic's trace lowers the accumulator (the preset offset is +2 MHz) and the accumulator, fraction bits included, ends lower than it started |
| power_mw | mean power from the IP's supply over the last ten reference cycles, with the four 60 fF lane loads and the 41 kit inverters of the logic's lines |

The logic's own core is not in power_mw. Its share comes from the flow, which is not built yet.

## 3 Failures met and their fixes

| failure | cause | fix |
|---|---|---|
| div rose 4 ns away from the reference edge and no DTC code could reach it | the logic released div_rst on ref's falling edge, and tspc16 launches div on the first 2 GHz edge after release, not eight cycles later | div_rst is released on ref's rising edge (rtl/ilcm_ctrl.sv), and tb/ctrl_tb.sv checks that edge |
| the oscillator stopped after its start-up kick and restarted 50 ns later | the logic's lines are unknown in the operating point, so en sat mid-rail and the beta multiplier settled in its zero-current state | the operating point holds every logic line at its preset with .ic, and nodesets start the bias in its working state |
| the oscillator free-ran 15 MHz below the tuned frequency and never locked | the tuning deck lacked the top's tank wire loads and the lane buffers, about 0.4 % of frequency | tuning runs on the front end, which carries every load that the tank sees in the loop |
| the DTC's fine bits had no effect when driven through 1 kohm or a kit inverter | each code latch's keeper (0.3 um / 0.13 um) was stronger than the write path, so the latch never flipped | keepers cut to 0.15 um / 1 um in cells/dtc.sp; the delays then run 623 to 1365 ps at tt |
| the DTC sweep lost edges above about 1 ns of delay | the sweep's reference was high for only 1 ns, shorter than the longest delay | the sweep's reference period is 4 ns |
| the DAC's vtune range missed most of the varactor's tuning | the string ends were a first guess of 0.15 to 0.75 V, while the varactor tunes between about 0.0 and 0.5 V at the tank's 0.6 V DC | rbottom and rtop of cells/rdac.sp now put the ends at 0.053 and 0.503 V at tt |
| the injected run drifted about 15 MHz below the tuned frequency over its first 80 ns, out of the lock range | the tank's centre tap was biased by 100 kohm / 100 kohm with 2 pF, a common-mode time constant near 250 ns, and the start-up charge through C2 and Cc moved the tank's DC level and the varactor with it | the divider is 5 kohm / 5 kohm (about 11 ns, 120 uA), and tuning runs measure the frequency from 18 to 30 ns |
| the injected run still drifted, about 16 MHz down over 70 ns and still moving | vtune's source was the fine string's tap (up to 640 kohm) and a 150 kohm filter, so the varactor's rectified current shifted vtune by tens of millivolts with a time constant near 100 ns | fine string units of 2.5 kohm and a 10 kohm, 1 pF filter in cells/rdac.sp, and the same network in the front-end deck |

## 4 Results at tt

The figures below come from one hand run of benches/ilcm_bench.py at tt on the schematic, the same script and deck
that signoff runs.

| figure | value |
|---|---|
| lock_err_ps | 5.20 (limit 5) |
| ftl_sign | 1 (two decisions, edges 17 and 31, both lowering the accumulator) |
| power_mw | 11.58 |
| loop run | 2916 s of CPU, 96466 steps |
| block runs | 7 tuning runs (70 to 100 s each), probe 319 s, two detector rounds 92 s, two DTC runs 130 s |
| codes | band 8, DAC 386, DTC preset 611, LFSR seed 13 |
| probe | div 1088 ps after the reference (spread 1.5 ps over three edges), detector offset 21.1 ps |

The align loop moved the DTC from 611 to about 622 by edge 16, so the preset was 11 ps off. The probe's front end
lacks the rdac's real source and the detector's load on div, and at a β near 0.15 a small frequency difference moves
the locked phase by several picoseconds. lock_err_ps misses because the skip of edge 29 acts on the pulse of edge
30, the first judged edge, and the error then recovers by about 5 ps over the judged window. The seed plan counted
the skip's own edge instead of the edge that it acts on. Keeping the last skip eight or more edges ahead of the
window, and a larger β, are the two ways out, and neither has been run yet.
