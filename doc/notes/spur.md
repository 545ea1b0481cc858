# Spur bench notes (run cost)

## 1 Design

benches/spur_bench.py measures the reference spur of clk0 at the residual offset that the detector and the DAC
leave (doc/notes/injection.md, section 6). Every run of the front end uses the loop's 5 ps maximum step, so the
bench's cost is set by the simulated time of those runs. The bench prints one line for each run with its CPU time
(user and system time of the ngspice process) and its transient timepoints (accepted and rejected):

```
run locked1: cpu 325.8 s, 41397 steps
```

and spur_cpu_s, the sum over the runs. The runs of one corner are listed below in the order they are made.

| run | circuit | stop (ns) | purpose |
|---|---|---|---|
| bias_op | bias block | op | nodesets of the bias block |
| dac_carries | bias and rdac | 41 op points | largest vtune step over the bit carries |
| dtc_steps | dtc and bbpd | 74 | largest fine step of the DTC, one code a reference period |
| band0, band15 | front end, no injection | 20 | band nearest 4 GHz |
| gain0, gain1 | front end, no injection | 20 (was 30) | gain at vtune 0.72 and 0.77 V |
| locked0 to locked2 | front end, injected at wcode 0 | 194.5 | offset over the dropped cycle, then spur and settling over the four periods before it |

## 2 Changes

The changes below cut the gain runs and guard against a third locked run. The meaning of spur_dbc is kept: the spur of clk0
over the four whole reference periods before the dropped pulse of edge 23, with the offset over the cycle of that
pulse within 0.15 of 1.15 times the residual.

| change | before | after | reason |
|---|---|---|---|
| gain runs | 30 ns, frequency from 18 ns | 20 ns, from 10 ns | the slope moves by under 1 % (section 3.1) |
| vtune placement | every step through the gain from 0.72 to 0.77 V | the third step through the secant of the first two locked runs | on the earlier cells at tt the second locked run missed by 0.21 MHz, because the gain between the locked runs was -430 MHz/V against the free runs' -417 MHz/V |
| run report | CPU only in the front-end logs | one line a run, spur_cpu_s | |

The DAC and DTC decks already take every code in one deck (alter and op for the DAC, one code a reference period
for the DTC) and cost about 20 s each a corner, so they were left as they are. A third free run at the first locked
run's vtune (gain2, set N below) gave a gain within 0.3 % of the first two at tt, so it was dropped. The dropped
pulse stays at edge 23, because edge 15 is shown to be settled at tt only (section 3.2).

## 3 Evidence

### 3.1 Gain window

The free-running frequency still rises while the oscillator settles, by about 1 MHz between the halves of the
18 to 30 ns window. Its slope against vtune moves far less. The table below takes both windows from the same
gain0 and gain1 data of the hand runs of the earlier cells (`signoff sim signoff/ilcm.toml spur --corner CORNER`,
schematic).

| corner | gain, 18 to 30 ns (MHz/V) | gain, 10 to 20 ns (MHz/V) |
|---|---|---|
| tt | -417.3 | -415.5 |
| slow | -583.4 | -579.9 |
| fast | -315.9 | -317.9 |

The residual is set by the detector's 0.5 MHz at every corner, so the DAC term (DAC step times gain, 0.17 to
0.32 MHz) does not reach spur_dbc.

### 3.2 Lock settling

Each locked run gives the lag of clk0's rising edge behind each reference edge, and the spur can be taken over the
four periods that end at any edge. The table below lists both for three locked runs of the current cells (schematic,
from `signoff sim signoff/ilcm.toml spur --corner CORNER`), with the lag given from its value at the dropped edge.
Run A is the first locked run of the bench as committed before this work (tt, vtune 0.85269 V, offset -0.751 MHz).
Run N is the final locked run of set N (tt, 0.84872 V, +0.560 MHz). Run C is the final locked run of a trial that
dropped the pulse of edge 15 (set T, slow, 0.72761 V, +0.566 MHz).

| window end (edge) | A, tt: lag (ps) | A: spur (dBc) | N, tt: lag (ps) | N: spur (dBc) | C, slow: lag (ps) | C: spur (dBc) |
|---|---|---|---|---|---|---|
| 9 | -1.8 | -51.71 | -1.5 | -47.95 | -2.2 | -47.99 |
| 11 | -0.7 | -50.43 | -0.6 | -50.45 | -1.3 | -49.61 |
| 13 | -0.3 | -49.59 | -0.1 | -51.82 | -0.6 | -50.98 |
| 14 | -0.2 | -49.52 | 0.0 | -52.21 | -0.3 | -51.53 |
| 15 | -0.1 | -49.48 | 0.1 | -52.35 | 0.0 | -52.04 |
| 17 | 0.0 | -49.35 | 0.1 | -52.56 | | |
| 19 | -0.1 | -49.44 | 0.1 | -52.53 | | |
| 21 | -0.1 | -49.57 | 0.0 | -52.42 | | |
| 23 | 0.0 | -49.48 | 0.0 | -52.31 | | |

At tt the lag settles by a ratio near 0.66 a period, and from edge 15 on the spur stays within 0.25 dB in both runs.
The offset over a dropped cycle also holds: the first locked runs of sets T and N, at the same vtune of 0.8554 V,
gave -1.629 MHz at edge 15 and -1.597 MHz at edge 23. At slow the spur still falls by 0.5 dB a period at edge 15 and
the lane edge still moves 0.3 ps a period, and no slow run went past edge 15, so a shorter run is not shown to keep
spur_dbc at slow. On the earlier cells (set H, edge 23) the lag still moved about 1 ps a period at edge 23 at tt,
and the spur over the last windows swung between -53 and -71 dBc.

## 4 Results

All figures come from the schematic through `OMP_NUM_THREADS=1 signoff sim signoff/ilcm.toml spur --corner CORNER`.
Four sets of runs are compared:

| set | bench | cells | corners |
|---|---|---|---|
| H | as committed before this work, read from an earlier hand run's folders | before the bias change (1460 circuit equations) | tt, slow, fast |
| A | as committed before this work, stopped after its first locked run | current (1745 equations) | tt |
| T | section 2 with a third gain run (gain2) and the pulse of edge 15 dropped (trial) | current | tt, slow |
| N | section 2 with gain2, edge 23 | current | tt, and fast stopped after its first locked run at the deadline |

The DAC and DTC runs of set H had no CPU report, so their CPU comes from a rerun of the tt decks under
/usr/bin/time. The runs of sets A, T and N shared the machine with other work (load average 6 to 7 on 8 cores),
and their front-end runs took 7.5 to 8.8 ms of CPU a step, against 4.0 to 4.6 ms in set H, so steps are the fairer
comparison. The CPU time and steps of each run are listed below (CPU in s / steps, op runs without steps).

| run | H tt | H slow | H fast | A tt | T tt | T slow | N tt |
|---|---|---|---|---|---|---|---|
| bias_op | 0.5 | | | | 0.6 | 0.4 | 0.4 |
| dac_carries | 21.0 | | | | 21.1 | 21.8 | 18.0 |
| dtc_steps | 25.6 | | | | 23.7 / 14941 | 24.3 / 14941 | 18.5 / 14941 |
| band0 + band15 | 50.0 / 12183 | 41.4 / 9106 | 58.5 / 12472 | 86.9 / 12417 | 109.1 / 12417 | 95.0 / 9679 | 105.6 / 12417 |
| gain0 | 39.6 / 9350 | 31.7 / 7110 | 43.6 / 9285 | 65.1 / 9373 | 42.9 / 6254 | 42.3 / 4939 | 51.2 / 6254 |
| gain1 | 37.9 / 9224 | 31.1 / 6840 | 42.8 / 9504 | 67.2 / 9323 | 46.3 / 6179 | 50.3 / 4700 | 51.9 / 6179 |
| gain2 | | | | | 44.5 / 6241 | | 53.8 / 6241 |
| locked0 | 236.0 / 58186 | 201.5 / 43874 | 260.8 / 60324 | 471.8 / 61110 | 312.1 / 40640 | 254.6 / 31860 | 440.7 / 60630 |
| locked1 | 234.6 / 56842 | 202.0 / 43865 | 260.6 / 61391 | | 325.8 / 41397 | 257.1 / 31776 | 524.8 / 61789 |
| locked2 | 253.2 / 56928 | | | | | |  |
| front-end steps | 202713 | 110795 | 152976 | | 113128 | 82954 | 153510 |
| whole bench, CPU (min) | 15.0 | 9.2 | 11.9 | | 15.4 | 12.4 | 21.1 |

For set H at slow and fast the whole-bench figure adds the tt DAC and DTC runs. The figures of each run set are
listed below.

| figure | H tt | H slow | H fast | T tt | T slow | N tt |
|---|---|---|---|---|---|---|
| band | 6 | 3 | 9 | 6 | 4 | 6 |
| gain (MHz/V) | -417.3 | -583.4 | -315.9 | -325.9 | -495.7 | -325.9 |
| DAC step (mV), DTC step (ps) | 0.519, 0.838 | 0.544, 0.858 | 0.545, 0.769 | 0.519, 0.838 | 0.544, 0.858 | 0.519, 0.838 |
| residual (MHz) | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 |
| locked runs | 3 | 2 | 2 | 2 | 2 | 2 |
| offset (MHz) | 0.588 | 0.578 | 0.557 | 0.577 | 0.566 | 0.560 |
| settle (ps) | 4.25 | 0.64 | 0.88 | 0.63 | 1.30 | 0.07 |
| spur_dbc | -60.92 | -54.45 | -53.20 | -52.13 | -52.04 | -52.31 |

The fast run of set N gave, before it was stopped: band0 + band15 105.4 s / 12508 steps, gain0 49.8 s / 6258,
gain1 50.3 s / 6229, gain2 55.6 s / 6053, dtc_steps 20.7 s / 14941 and locked0 546.7 s / 60566 (CPU from the
logs), with -1.007 MHz at vtune 0.82992 V on the first locked run. Its lag settled within 0.1 ps by edge 13 and its
spur moved from -46.79 dBc at edge 15 to -47.02 dBc at edge 23.

The CI run before this work timed out at 30 minutes at tt and fast and gave -53.04 dBc at slow.

## 5 Limits not met

The bench is asked to take at most 5 CPU minutes at tt and 8 at slow and fast on an idle core, and it does not. As
committed it makes the runs of set N without gain2 at tt, 147269 front-end steps, of which the two locked runs are
83 %. The bench before this work made 153333 steps on the same cells when it needed two locked runs (set A's runs),
and 202713 on the earlier cells, where it needed three (set H). At set H's 4.0 to 4.6 ms a step, 147269 steps are
about 10 minutes. Two further cuts would bring tt near 5 minutes:

1. One locked run. The first run lands within 0.075 MHz of the target only if the offset over the dropped cycle can
   be told from the free runs. It lay 2.19 MHz (tt, set N) and 1.09 MHz (slow, set T) below the free runs' line at
   the same vtune, and 6.6, 0.2 and 4.6 MHz above it on the earlier cells with the 18 to 30 ns window, so no fixed
   correction serves.
2. A run that drops the pulse of edge 15. It costs 40640 steps against 60630 at tt (sets T and N) and keeps the spur
   within 0.25 dB at tt (section 3.2). The first fast locked run of set N kept it within 0.25 dB as well, at -1.0 MHz.
   One slow run to edge 23 (about 10 CPU minutes) is needed to show the same at slow.

No fast run of the changed bench was completed before the deadline, so spur_dbc at fast is not measured here.

## 6 A wrong spectrum

spur_dbc takes the spur as the larger of the two sidebands at ±f_ref, in dB below the line at 2 GHz. When the line
at 2 GHz is not the largest within half its frequency either side, the clock is not the one the bench set out to
measure, and the largest line there, relative to the carrier, is also a spur. spur_dbc then returns that ratio,
which is above 0 dBc, so the row fails on its limit and the bench still prints every figure. Before this change the
measurement stopped the bench ("the carrier is not the largest line near its frequency"), and a fault that garbles
the lane clock (tests/faults/pulsegen_wide_pulse.patch) showed as a bench that could not run rather than as a
failed row. A spectrum whose carrier line lies more than 80 dB (CARRIER_FLOOR) below the largest line holds no
carrier, and still stops the bench.

The tests in tests/test_spur.py give the known answers below.

| input | spur_dbc |
|---|---|
| sidebands of 0.01 and 0.004, in both orders | −40.0 dBc |
| sidebands of 2.0 and 0.5, in both orders | +6.02 dBc |
| sidebands of 1.5 and 0.01, in both orders | +3.52 dBc |
| sidebands of 0.01 and a line of 3.0 at 2 GHz + 2 f_ref | +9.54 dBc, each sideband −40.0 dBc |
| sidebands of 0.9 and 0.45 | −0.92 dBc |
| no carrier, a garbled or short waveform, a window outside it | the bench stops |

After the spectrum the bench checks that the clock was locked: the offset over the dropped cycle within 0.15 of
1.15 times the residual after at most three locked runs, and the lane edge moving by 20 ps or less over the
spectrum. A clean spectrum from a clock that fails either check stops the bench, because it would not be the spur of
the loop. A spur of 0 dBc or more fails its row whatever the lock, so those figures are printed instead
(stop_reason, tested in tests/test_spur.py).

The fault (tests/faults/pulsegen_wide_pulse.patch) was run by hand at tt on the schematic, on a patched copy (`python3 benches/spur_bench.py --corner tt`).
With the spectrum change alone, locked0 and locked1 gave +10.66 and +43.84 dBc, the offset reached its target on
locked1, and the bench stopped on the lane edge, which moved 372.47 ps over the spectrum (907.6 s of ngspice CPU,
157,435 steps). The same run with stop_reason printed every figure and ended normally, so the row fails on its
figure. Its figures are listed below (787.0 s of ngspice CPU, the same 157,435 steps).

| figure | value |
|---|---|
| locked0, locked1 | vtune 0.85561 V at −1.3860 MHz, 0.84958 V at +0.5881 MHz |
| spur_low_dbc, spur_high_dbc | −9.199, −8.843 dBc |
| spur_settle_ps | 372 |
| spur_dbc | +43.84 dBc |

Without the fault the changed bench gave spur_dbc = −52.29 dBc at tt (`signoff sim signoff/ilcm.toml spur --corner
tt`, schematic, two locked runs, +0.5584 MHz, lane edge settled within 0.05 ps, 792.3 s of ngspice CPU), and the
ref_spur row met.
