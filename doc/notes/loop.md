# Loop bench notes

## 1 Design of the bench

The loop bench (benches/ilcm_bench.py, role loop, with its runs in benches/loop_runs.py) judges the closed loop at one
corner in the specification's two-run form, because the whole transistor loop does not fit 30 minutes a corner. It
first makes the model's block runs and fits at the corner (benches/model_runs.py, fit without its noise and start-up
runs), then a settling run at each of two preset offsets with a behavioural tank and dividers, and a transistor run of
every block as transistors. The settling runs close the loop through the control logic in d_cosim (Icarus), and the
transistor run holds the logic's lines on kit tie cells (section 1.3). Nothing is
cached or shared between corners or benches, and every printed figure names its run by its prefix (block_, settle_,
transistor_) or is one of the six figures that the limits judge. The CPU time and step count of every run are printed
with it, and wall_tuned_s, wall_fit_s, wall_settled_s and wall_transistor_s give the time from the bench's start at
which each part ended.

The runs of one corner are listed below. Every ngspice run of the bench takes one of two slots (LOOP_WORKERS can set
more), each on one thread, and the fit's pools and the loop's own share them. signoff hands each bench one core, so
the loop bench keeps one run beside it, because its transistor run alone takes most of the 30 minutes.

| run | deck | gives |
|---|---|---|
| fit (model_runs.fit) | the model's tuning, rdac, DTC, detector, path and injection runs at the corner's temperature, at the logic's reset width code (RESET_WCODE, 0) | the tuning law, DAC transfer, phase response, pulse lag, DTC delays, detector offset and divider latency |
| tank_op | front end, operating point | the tank's common mode, for the start-up kick |
| tune_bB_vV | front end, injection off, vtune from a stiff source, 30 ns from a 35 mV kick, at the DAC code of zero offset | free-running frequency over the last 10 ns, and the tank's crossings from the kick on |
| settle_p2mhz, settle_m2mhz | settling run, 46 reference edges | lock_err_ps, ftl_sign |
| transistor | cells/ilcm.sp with the logic's lines on tie cells, 18 reference edges | cycle_slips, step_left_pct, power_mw, model_agree_pct |

The transistor run sets the bench's time, so it is started as early as its inputs allow. The fit runs its tuning and
DAC runs first and hands the tuning law and the DAC's transfer on as soon as they are done (about 1 minute at tt).
tank_op and the one tuning run then pin the law at the code in use, and the transistor run starts on it (about 4
minutes in), while the fit's other runs go on in the other slot. The settling runs wait for the whole fit, since they need
the phase response. A waiting run of the loop's own takes the next free slot ahead of the fit's. The fit leaves out
its 200 ns start-up run, which only the model bench's wake figures need, and its tuning and path runs at the far end of
the temperature range, which only its temperature laws need. If the fit or a settling run fails, the transistor run's
own figures are still printed, and the figures that need the fit are printed as not measured.

The front end (cells/frontend.sp) is the IP less rdac, dtc and bbpd: bias, vco, pulsegen, both quaddivs, the four
lane buffers and div32 with their wire loads. The tuning runs and the top (cells/ilcm.sp) both instantiate it, so no
deck copies the top's wiring. Every deck that holds the bias sets the loop deck's nodeset on its vbp and vbn.

### 1.1 Presets

The fitted law carries the loaded frequency of the fit's own run (tune_loaded), so near the operating point it misses
the front end by a constant of about 1 MHz. The band and the DAC codes of every preset come from the fitted law, one
tuning run on the front end at the code of zero offset measures that miss, and the law takes it as a constant shift
(block_law_miss_mhz). The codes are then placed again on the shifted law. A miss over 10 MHz stops the bench, since it
would mean a wrong band. The settling run's tank uses the same shifted law. Six tuning runs placed a local cubic
before, at about 400 CPU-seconds at tt against 100 for the one run, and its cubic differed from the shifted law by
0.6 MHz at the code of zero offset, inside the 1.3 MHz that the tuning runs drifted between the halves of their
window (section 3).

### 1.2 Settling run

The settling run replaces the tank and both dividers with a phase-domain model and keeps bias, pulsegen, rdac, dtc
and bbpd as transistors. The tank's phase is 2π f0 t + v(th), with f0 = 32 × f_ref, and th is a 1 F node fed by 2π
(f(vtune) − f0), with f the local law at the transistor rdac's vtune. While inj is high, a second node thp follows
the fitted phase response at the landing phase with an 8 ps time constant, and th takes the same change, so a whole
pulse gives the whole response whatever its width. A third node tp counts the time since inj rose, so that the
response is read at the phase the tank had when inj crossed vdd/2, less the part of the kick already given. The
response is the model's, projected on the fewest harmonics of twice the landing phase that hold it within 0.02°. tp
and thp forget a pulse with a 1 ns time constant once inj is low, which leaves 4e-4 of a pulse at the next one.

div is tanh(κ sin((2π f0 t + v(th) − ψ)/32)) through 500 ohm, with κ for a 30 ps rise, the edge with which the
model's runs measure the detector's offset. ψ puts div's locked edge on the detector's threshold at DTC code 640,
the middle of a segment of the DTC, and the tank starts on its lock phase for the preset's drift. The reference then
runs 20 ps late from its first edge. The injection pair and the tank (at DC through the coil's series resistance)
load inj and vtune, and each bias output drives a diode like its consumer's. slip is not modelled, so slip_en is
preset low. The maximum step is 40 ps; 100 ps moved the error trajectory by up to 0.8 ps and cost more CPU through
extra Newton iterations.

The LFSR seed is chosen so that both skips fall on active cycles 11 and 23: the first after the 20 ps error has
settled, the last seven cycles before the ten judged cycles (edges 36 to 45), and each with its FTL decision inside
the run. A skipped pulse moves the error by d, about 4 ps at 2 MHz, so a skip inside the judged window would measure
the preset offset rather than the lock.

### 1.3 Transistor run

The transistor run is cells/ilcm.sp with every block as transistors. Over its ten cycles after the step, started in
lock, the logic would move only the DTC, whose code reaches the detector and never the tank, so the run holds no
logic. Each of the logic's lines sits on a kit tie cell (sg13g2_tiehi or sg13g2_tielo, one for each bus and level) on
the logic's own supply, at the code that the presets give, so power_mw holds the IP alone. div_rst sits on a low tie,
so the divider runs from the start. The operating point finds no solution with the divider running, so it is solved
with div_rst held high and every tie at its level, and the tie then releases the divider as the run starts. early and
cnt are loaded with 5 fF each, for the logic's input flops.

The tank starts from the same kick as the tuning run and the first reference edge is at 2 ns, with injection on from
the first edge. Seven pulses pull the tank in before the reference steps 20 ps late at edge 7, and the run ends
0.75 ns after edge 17, past its pulse. transistor_preroll_change_ps prints how much the error still moved between
edges 5 and 6. On the cells before the injection pulse's replica the lock point crept with a slow mode and still
moved 2.1 ps between edges 5 and 6 at tt. On the merged cells the error moved 0.72 ps between edges 3 and 4 and
0.20 ps between edges 5 and 6 at tt (section 4.0), but with the step at edge 5 it still moved 3.73 ps between edges 3
and 4 at slow (signoff sim by hand), so the step stays at edge 7.

The settling runs and the 40-cycle run (`make loop-long`) keep the logic in d_cosim. Their logic outputs pass an
inverting dac_bridge with 20 ps edges and a kit inverter (sg13g2_inv_1) on the logic's own supply, and bridge and
d_cosim delays are 1 ps. The 40-cycle run moves its first reference edge by up to a quarter of the tank's period from
2 ns, so that the tuning run's free-running crossing before the first pulse falls on the lock phase that the model
gives for the offset (long_first_edge_shift_ps). A pulse locks the tank on either of two crossings half a period
apart, so the nearer is taken. In the run of section 4.3 it moved the first edge by 1 ps. It takes its DTC preset
from the model's path.

## 2 Measurements

benches/measure.py holds the measurements, with tests in tests/test_measure.py; the plans, parsers and presets of
the script are tested in tests/test_bench_script.py.

| figure | run | measurement |
|---|---|---|
| lock_err_ps | settling | the larger of the two runs' peak-to-peak grid error over their last ten reference cycles. The grid error of a cycle is the tank's last rising crossing before the pulse time, less the nearest point of the 32 × f_ref grid that the latest reference edge spans. The pulse time is the reference edge plus the median pulse lag, so a skipped cycle is measured at the same point. |
| ftl_sign | settling | 1 when, in both runs, every FTL decision in the logic's trace and the accumulator (fraction bits included) move the DAC the way that cancels the preset, the direction following the sign of the law's slope and the DAC's |
| cycle_slips | transistor | pulse intervals from the one before the step to the last whose count of tank rising crossings is not 32 |
| step_left_pct | transistor | magnitude of the grid error at the tenth edge after the step (edge 17) less the error just before the step, in per cent of the step |
| power_mw | transistor | mean power of the IP's supply over the ten cycles after the step, with the four 60 fF lane loads |
| model_agree_pct | transistor | largest difference, over the cycle of the step and the ten after it, between the transistor run's grid error less its value before the step and model.loop.step_response at the preset's offset by the local law, in per cent of the step |

## 3 Failures met and their fixes

| failure | cause | fix |
|---|---|---|
| div rose 4 ns away from the reference edge and no DTC code could reach it | the logic released div_rst on ref's falling edge, and tspc16 launches div on the first 2 GHz edge after release, not eight cycles later | div_rst is released on ref's rising edge (rtl/ilcm_ctrl.sv), and tb/ctrl_tb.sv checks that edge |
| the oscillator stopped after its start-up kick and restarted 50 ns later | the logic's lines are unknown in the operating point, so en sat mid-rail and the beta multiplier settled in its zero-current state | the operating point holds every logic line at its preset with .ic, and nodesets start the bias in its working state |
| the oscillator free-ran 15 MHz below the tuned frequency and never locked | the tuning deck lacked the top's tank wire loads and the lane buffers, about 0.4 % of frequency | tuning runs on the front end, which carries every load that the tank sees in the loop |
| the DTC's fine bits had no effect when driven through 1 kohm or a kit inverter | each code latch's keeper was stronger than the write path | keepers cut in cells/dtc.sp |
| the injected run drifted about 15 MHz below the tuned frequency over its first 80 ns | a 250 ns common-mode time constant on the centre tap and a high-impedance vtune | a stiffer centre tap and a low-impedance rdac output, since replaced by the tank's DC from vref |
| the last skip of the 40-cycle run acted on the first judged edge and lock_err_ps read 5.20 ps | the seed plan counted the skip's own edge, not the one it acts on | the settling run's seed keeps the last skip seven cycles clear of the judged window |
| the settling run's div sat 28 ps off the detector's threshold | the reference's edge time was where its ramp began, 25 ps before its mid-rail crossing from which the pulse lag is measured | every reference edge is placed by its mid-rail crossing |
| the align loop walked the DTC 40 codes down from its preset | at code 512 the first DTC's fine range overlapped the coarse step, and 511 was 36 ps slower than 512 | the settling run presets a code in the middle of a segment (640 on the present DTC) |
| the settling run took 620 steps a cycle, against 390 without the kick's nodes | the pulse integrators' reset of 200 ps; a 20 ps one behind a sharper gate took 1570 | a 1 ns reset, gated by the pulse weight: 430 steps a cycle |
| the bench's own injection fit and the model's fitted the same response twice | the two-run form was built before the model's fit landed | the settling and transistor runs take the model's fit; only the local tuning law about the presets is the bench's own |
| every figure of a run past 100 ns was read from times rounded to 1 ps, and the settling run's crossings failed on repeated times | wrdata writes six digits unless told otherwise | numdgt=12 in every deck that writes data |
| the +2 MHz settling run's FTL raised the DAC on its first decision (ftl_sign 0 at tt) | div lands about 1.8 ns after the reference, after that edge's pulse. The FTL decision two edges after a skip therefore reads the tank after the first pulse that follows the skip, which has taken back half of d at β near 0.5, and the align decision on the edge between has moved the DTC two codes toward the drift | the FTL decides on the sample of the skipped edge (skip_pipe[1] in rtl/ilcm_ctrl.sv, and model/loop.py likewise) |
| the transistor run's error still moved 6 ps a cycle before the step, and step_left_pct and model_agree_pct read 67 % | the front end's free-running frequency at band 7 and 0.776 V rose from 3.984 to 4.008 GHz over the first 120 ns at tt and still moved 0.2 MHz every 8 ns after 100 ns. The Gm-cell's PMOS source (psrc) crept with it while vcm and nsrc had settled by 30 ns | not fixed here: the oscillator's start-up tail. transistor_preroll_change_ps shows how far the run is from lock at the step |
| the bench timed out at 30 minutes at tt, with the transistor run killed at 111 of 122 ns | the fit ran first on its own, its injector and start-up runs alone in one slot each, then the tuning runs, and only then the transistor run, which alone takes 13 to 17 minutes | the transistor run starts once the tuning law and DAC transfer are fitted and the tuning runs have placed its codes, beside the rest of the fit; the fit's start-up run is left out; one set of three slots, the loop's runs first (21 to 23 minutes at tt and fast) |
| model_agree_pct read 1234 % and step_left_pct 51 % at tt with the step at edge 4 | at width code 0 the lock put the tank's crossing 105 to 119 ps before a grid point, near the wrap at half a period, and the step carried the error across it | grid errors follow the one before them rather than wrapping each on its own (benches/measure.py) |
| the transistor run's error kept moving after the step, 21.4 % of it left at edge 17 at tt where the model's response had settled | the oscillator's start-up tail moves the lock point by 0.3 to 0.4 ps a cycle at tt after 130 ns (0.17 ps at fast), and the lock point moved 10 ps between edges 3 and 8 | the step moved from edge 4 to edge 7; the tail itself belongs to the oscillator's cells |
| the first run at slow stopped in the fit, and the bench printed nothing | the fit's path run at −40 °C (ss, 1.14 V, wcs) found no operating point: gmin and source stepping failed and the transient stopped on the bias block's pnp (xbias.xq1). The same deck ran at 105 °C, and the model bench at slow has the same run | the loop's fit leaves out the far-temperature runs, and a failed fit no longer hides the transistor run's figures. The bias block's cold operating point is not fixed here |
| the transistor run took 83197 accepted steps for 138.8 ns at tt, a median step of 1.8 ps against the 5 ps maximum | the adc_bridge that brings ref and early to the logic holds every step of the deck near 1.9 ps by its presence alone. The first 20 ns of the deck took 11896 steps as built, 10483 with only the adc_bridge left of the XSPICE parts, the same with its inputs tied to ground, with 100 ps bridge delays or with a 10 ps maximum step, and 5190 with no XSPICE part at all (hand runs at tt) | the transistor run holds no XSPICE part: the logic's lines sit on kit tie cells, since over its cycles the logic moves only the DTC. The same deck's first 44 ns at tt took 29 189 steps and 519 s of CPU with the logic in d_cosim and 13 983 steps and 192 s on tie cells, and the whole run 43 782 steps against 85 456 before (section 4) |
| the tank's free-running frequency fell 2.2 MHz over the first 60 ns at tt and then held within 0.1 MHz | not found: the creep stayed when every quiet node of the front end (131 nodes, capacitor internals included) started at its value at 150 ns, and the amplitude settles by 15 ns. A slow mode of about 100 ns also moves the tank's DC and the A-cells' outputs by 5 to 12 mV differentially (front-end hand runs at tt, 60 and 160 ns) | not fixed here: it belongs to the oscillator's cells, and it moves the lock point by about 5 ps for each MHz |
| the transistor run on tie cells stopped in its operating point (gmin and source stepping failed, every node nan) | with div_rst on a low tie the divider's latches have no stable DC solution, and the tie cells' outputs start unknown | the operating point is solved with every tie net held at its level and div_rst high by .ic, and the low tie releases the divider as the run starts |
| with the step at edge 5 the slow transistor run still moved 3.73 ps a cycle before it, and model_agree_pct read 37.5 % there | the slow corner pulls in more slowly than tt, where the error had settled to 0.72 ps a cycle by edge 4 | the step stays at edge 7 (1.54 ps at slow in CI, still above the 1 ps aimed, listed in signoff/pending) |

## 4 Results

The figures below come from `signoff sim signoff/ilcm.toml loop --corner CORNER` on the schematic cells of main at
9378ca4 with this bench, three slots, on a machine whose other runs kept six to seven of its eight cores busy. The
settling runs use the behavioural tank and dividers (section 1.2), every other figure is from transistors.

| figure | tt | fast | slow | run |
|---|---|---|---|---|
| lock_err_ps | 0.154 (+2.00 MHz: 0.154, −2.04 MHz: 0.126) | 0.115 (+1.95 MHz: 0.115, −1.97 MHz: 0.084) | 0.260 (+2.13 MHz: 0.174, −1.99 MHz: 0.260) | settling runs |
| ftl_sign | 1, two decisions in each run | 1, two decisions in each run | 0 (missed): the −1.99 MHz run's first decision lowered the accumulator | settling runs |
| cycle_slips | 0 | 0 | 0 | transistor run |
| step_left_pct | 21.4 | 10.2 | 330.8 (missed) | transistor run |
| power_mw | 14.32 | 17.30 | 12.01 | transistor run |
| model_agree_pct | 21.4 (limit 20, missed) | 12.3 | 330.9 (missed) | transistor run against model.loop.step_response |
| transistor_preroll_change_ps | 1.41 | 0.28 | 1.50 | transistor run, edges 5 to 6 |
| transistor_threshold_miss_ps | 984 | 936 | 1102 | transistor run, DTC preset 640 |
| band, DAC code, offset at the code | 7, 496, −0.09 MHz | 10, 630, −0.01 MHz | 4, 562, −0.09 MHz | tuning runs |
| fitted beta, lock range | 0.63, −7.94 to +11.55 MHz | 0.69, −8.59 to +14.95 MHz | 0.39, −2.56 to +9.05 MHz | model fit at width code 0 |
| wall time | 22 min 46 s (21 min 6 s in the run before) | 23 min 13 s | 14 min 34 s | whole bench |

The tt and slow columns come from runs with the fit that leaves out the far-temperature runs (section 3), the fast
column from the run before that change. An earlier tt run with the far-temperature runs printed the same figures. The transistor run's error moved
on after the step at both corners, by 0.3 to 0.4 ps a cycle at tt and 0.17 ps at fast, while the model's response had
settled within three cycles. That creep is the oscillator's start-up tail (section 3), and it alone sets
step_left_pct and model_agree_pct at tt. The lock point is not measured from a twin run without the step, which would
cancel the creep but cost another transistor run.

At slow the transistor run held its lock before the step (the error stayed between −111.3 and −114.7 ps over edges
0 to 6), but after the 20 ps step the error went on in the same direction, −136.9, −149.2, −161.5 ps and so on, and
settled at −181 ps, 66 ps (95° of the tank cycle) beyond its value before the step. The injection did not pull the
tank back to its old landing phase but on to another one, which is a correction of the wrong sign. The fit gives β
0.39 and a one-sided lock range at slow, so this is likely the weak injection switch of design review R14, but no run
here has shown the cause.

ftl_sign missed at slow because the detector read early on every edge of both settling runs until the second skip,
while the align loop walked the DTC down one code a cycle from 640 to 618. div followed refd by 3.5 ps at the first
edge and by 35 ps at edge 30, above the fit's detector offset of 20.9 ps, so the settling run's detector flips well
past that offset at slow (detector hysteresis is not in the loop's fit, whose aperture runs are left out). The DAC raises the
frequency at slow (code 555 for −1.99 MHz, 570 for +2.13 MHz). The +2.13 MHz run's two decisions both lowered the
accumulator, which cancels its preset, and the −1.99 MHz run's first decision lowered it too, which does not. The decisions therefore read the DTC's misplacement rather than the skip. Placing div by
the detector's flip after an early decision, or a first skip later than edge 12, would let the align loop settle
first.

The CPU time and steps of each run are listed below.

| runs | tt, CPU (s) | fast, CPU (s) | slow, CPU (s) | steps, tt / fast / slow |
|---|---|---|---|---|
| fit (18 runs; 21 at fast with the far-temperature runs) | 588 | 701 | 461 | |
| of which the injector's phase-response run (prc) | 366 | 351 | 256 | 62 022 / 63 206 / 48 181 |
| six tuning runs | 310 | 361 | 235 | 53 723 / 55 411 / 43 758 |
| settling runs, +2 and −2 MHz | 162 and 175 | 167 and 171 | 136 and 139 | 21 129 and 21 208 / 22 696 and 23 039 / 19 447 and 19 620 |
| transistor run, 138.75 ns | 1141 | 1130 | 705 | 85 456 / 99 476 / 63 982 |
| all | 2377 | 2530 | 1676 | |

The wall time is set by the transistor run alone, and it follows the machine's load. In the last tt run the tuning
runs were done at 3 min 42 s, the whole fit at 8 min 13 s, the settling runs at 11 min 10 s and the transistor run at
22 min 45 s. At fast the marks were 4 min 20 s, 8 min 48 s, 11 min 39 s and 23 min 12 s, at slow 2 min 46 s,
6 min 12 s, 8 min 32 s and 14 min 33 s. The fit handed on its tuning law about 1 minute in. Each slot held one
ngspice run on one thread throughout. The transistor run took 7.3 to 8.2 s of CPU a nanosecond at tt and fast and
5.1 s at slow, so each reference cycle of pre-roll costs about a minute of wall. The same tt transistor run took
1010 s of CPU in one run and 1141 s in the next, as the other runs on the machine changed.

### 4.0 Transistor run on tie cells

The bench with the transistor run on tie cells was run by hand at tt (`signoff sim signoff/ilcm.toml loop --corner
tt`, schematic) while five other workers kept nine to eleven ngspice and Icarus runs on the machine's eight cores.
The transistor run got about 77 % of a core. Its figures are listed below beside those of the same bench with the
logic in d_cosim (section 4.1).

| figure | tie cells | d_cosim |
|---|---|---|
| lock_err_ps, +2 / −2 MHz | 0.105 / 0.172 | 0.105 / 0.172 |
| ftl_sign | 1 | 1 |
| cycle_slips, step_left_pct | 0, 46.2 % | 0, 45.8 % |
| power_mw | 15.68 | 15.68 |
| model_agree_pct | 46.3 | 45.9 |
| transistor_preroll_change_ps | 2.13 | |
| transistor run, steps and CPU | 43 782, 887 s | 83 197 to 85 456, 1141 to 1286 s |
| whole bench, CPU and wall | 2435 s, 22 min 36 s | 2878 s, 28 min 48 s |

The same transistor deck's first 44 ns took 13 983 steps and 192 s of CPU on tie cells against 29 189 steps and
519 s with the logic in d_cosim, both run side by side at tt on the loaded machine. The grid error before the step
moved by 4.4, 4.7, 4.1, 3.4, 2.7 and 2.1 ps a cycle, and after the step's correction it still crept by 0.4 to 0.6 ps a
cycle, so model_agree_pct stays near 46 % as before. That slow mode is not the logic's.

Three attempts on the slow mode were recorded at tt, each a transistor run or its first 44 ns with the logic on tie
cells. With the bias block whose falling share of gblc's current has its own gate drive (design review R21) the whole
bench gave transistor_preroll_change_ps 2.25, step_left_pct 48.6 % and model_agree_pct 48.9 %, with the grid error
still moving by 0.5 ps a cycle at edges 16 and 17, so the bias block's wake is not its cause. A 1 nF capacitor on vtune
(a diagnostic run only) moved the lock point but left the mode, with the error moving by 15.2, 9.4, 6.4, 4.5 and
3.2 ps a cycle over the first five pulses, and 1 nF on vref left the first 44 ns as they were (7.2, 6.4, 4.8, 3.6 and
2.8 ps against 7.2, 5.9, 4.8, 3.6 and 2.9 ps). A further 4 pF on gblc's common-mode node vcm, which would slow its
common-mode loop fourfold, left them as well (7.3, 6.1, 4.8, 3.6 and 3.0 ps). Counted from the lock point that the run tends to, the error shrinks by
a factor of about 0.83 a cycle before the step and 0.6 to 0.79 after it, against about 0.5 that the fitted β of 0.44
to 0.49 gives, so the transistor loop pulls in more slowly near its lock point than the model's phase response says.

On the merged cells (the injection pulse set by a replica of the switch, vtune's hold filter, the
quaddivs at 70 µA and the bias block's own gate drive) the bench at tt gave lock_err_ps 0.360, ftl_sign 1, 0 slips,
step_left_pct 27.5 %, power_mw 17.06 and model_agree_pct 28.4 %, with β 0.364 from the fit, 1948 s of CPU and
17 min 42 s of wall beside four other workers (signoff sim by hand). Before the step the error settled within
0.2 ps a cycle by edge 5 (transistor_preroll_change_ps 0.20), but after it the error passed the pre-step lock point
and was still moving 0.35 ps a cycle at edge 17, 5.5 ps beyond it, which sets both step_left_pct and
model_agree_pct. The same deck with 1 nF on vtune (a diagnostic run to edge 12) passed the pre-step point the same
way, so vtune's filter is not the cause.

The merged cells were also run at slow with the step at edge 5 (signoff sim by hand): lock_err_ps 0.191 at +2 MHz
and 7.30 at −2 MHz, whose preset of −2.08 MHz lies below the fitted lock range (−1.73 to +7.95 MHz at β 0.354),
ftl_sign 0, 0 slips, step_left_pct 36.5 %, power_mw 13.66, model_agree_pct 37.5 %, and
transistor_preroll_change_ps 3.73. The transistor run took 33 677 steps and 441 s of CPU, and the bench 1685 s of
CPU and 14 min 33 s of wall. The step therefore went back to edge 7.

### 4.1 Final bench

The bench before the tie cells and the merged cells (one tuning run, the settling presets placed again on the whole fit, the step at edge
7) was run by hand with `signoff sim signoff/ilcm.toml loop --corner C --out ...`, tt and slow side by side on an
otherwise idle machine. Its figures are listed below.

| figure | tt | slow |
|---|---|---|
| lock_err_ps, +2 / −2 MHz | 0.105 / 0.172 | 0.354 / 15.13 |
| ftl_sign | 1 | 0 |
| cycle_slips, step_left_pct | 0, 45.8 % | 0, 24.7 % |
| power_mw | 15.68 | 12.37 |
| model_agree_pct | 45.9 | 29.3 |
| block_law_miss_mhz, transistor offset | −0.59, +0.010 MHz | −0.04, +0.018 MHz |
| fitted β, lock range | 0.49, −3.21 to +12.80 MHz | 0.20, −1.26 to +8.85 MHz |
| wall, CPU | 28 min 48 s, 2878 s | 20 min 38 s, 2249 s |

At slow the −2 MHz preset lies outside the lock range, so that settling run cannot lock within its cycles and its
FTL decision reads an unlocked tank (R13). The same bench at fast was stopped to give tt the cores.

### 4.2 In CI

In the CI run of 2026-12-23 on a clean clone of commit e27d138, on the schematic (`signoff run -j 5` on eight cores), the loop bench finished at every corner,
with the figures listed below. Each bench had its two workers on their own cores for most of the run.

| figure | tt | slow | fast |
|---|---|---|---|
| lock_err_ps, +2 / −2 MHz | 0.119 / 0.374 | 0.191 / 7.30 | 0.062 / 0.117 |
| ftl_sign | 1 | 0 | 1 |
| cycle_slips, step_left_pct | 0, 25.6 % | 0, 18.1 % | 0, 33.2 % |
| power_mw | 17.07 | 13.66 | 21.39 |
| model_agree_pct | 26.6 | 19.0 | 33.4 |
| transistor_preroll_change_ps | 0.51 | 1.54 | 0.10 |
| fitted β, lock range | 0.364, −2.39 to +10.19 MHz | 0.354, −1.73 to +7.95 MHz | 0.462, −6.30 to +6.67 MHz |
| transistor run, steps and CPU | 43 217, 667 s | 37 996, 547 s | 43 309, 651 s |
| bench_wall_s, bench_cpu_s | 1135 s, 2006 s | 999 s, 1746 s | 1210 s, 2139 s |

The grid errors of that run's transistor decks were read again from their saved waves (benches/loop_runs.py grid_run
on transistor.txt). The recovery after the step is listed below as the geometric mean of the ratio of successive
moves over the ten edges after the step, beside the share 1 − β that the fitted β gives.

| figure | tt | slow | fast |
|---|---|---|---|
| moves after the step, first and last (ps) | 7.74, 0.37 | 7.52, 0.18 | 6.34, 0.31 |
| ratio a cycle after the step | 0.71 | 0.66 | 0.72 |
| 1 − β of the fitted set | 0.64 | 0.65 | 0.54 |
| ratio a cycle before the step, first four moves | 0.40 to 0.64 | 0.62 to 0.77 | 0.50 to 0.58 |
| error at edge 17 less edge 6 (ps) | +5.1 | +3.6 | +6.6 |

At slow the recovery follows the fitted β, and model_agree_pct is met there. At tt and fast the error pulls in at
about 0.4 to 0.6 a cycle before the step, as β says, but at about 0.7 after it, and it ends 5 to 7 ps beyond the pre-step
point while still moving 0.3 to 0.4 ps a cycle. A lock point that drifts by some 0.4 ps a cycle, about 0.1 MHz of the
free-running frequency a reference cycle, would give both. The drift's source has not been found. The wake deck's
probed copies at slow (doc/notes/support.md section 2.7) found a 21 ns recovery of the quaddivs' clock bias and a
vref tail of about 0.06 mV/ns, and neither has been probed in the transistor run.

The earlier CI runs below held the transistor run's logic in d_cosim.


In an earlier CI run on a clean clone, signoff ran the loop bench at the three corners beside the model bench
(three corners, two workers each) and the spur bench (three corners), some fifteen ngspice runs on eight cores. The
loop bench timed out at 30 minutes at tt, slow and fast. At tt the tuning runs ended after 11 minutes against 4 by
hand, and the transistor run, started at 11 minutes, was still running at the time-out. Each loop corner needs about
40 minutes of CPU on three workers, so three corners at once take five cores for 25 minutes, which the machine did not
have beside the other benches. The loop rows therefore have no figures on the merged cells. The whole CI run took 96 minutes (5785 s), 54 of them
for the rows and 42 for the planted faults.

### 4.3 The 40-cycle transistor run

`make loop-long CORNER=tt` ran by hand on the cells of commit c2266b8, with every cell from cells/ (the
quaddiv's schematic without its wire loads, not the extracted layout) and the logic in d_cosim. It fitted band 7, DAC
code 524 and β 0.394 (lock range −3.06 to +9.40 MHz), preset +2 MHz, stepped the reference 20 ps late from edge 3 and
ran 40 reference cycles in 214 970 steps and 2709 s of CPU (3383 s of wall for the whole bench). It gave
long_lock_err_ps 7.72 over edges 30 to 39, long_cycle_slips 0 and long_power_mw 17.82. The threshold lay 985 ps from
div at the end, because a run from presets makes no ALIGN slip, so long_ftl_sign was left unmeasured.

The grid error settled from −125 ps to −285 ps by edge 13, then crept by 1.3 to 0.4 ps a cycle to −275.1 ps at edge
23. The skipped pulse at edge 24 moved it by −16.6 ps, and it then recovered by 1.0, 1.2, 1.4, 1.6, 1.7, 1.7, 1.6,
1.5, 1.2, 1.0, 0.8, 0.6, 0.5, 0.3 and 0.3 ps a cycle, to −275.3 ps at edge 39. Each recovery first speeds up and then
slows, which a first-order response of (1 − β)^n never does. It is the slow mode of section 4.2 that sets
model_agree_pct, and over 40 cycles it keeps the judged window moving after the last skip.

### 4.4 Earlier runs

The runs below were made with earlier forms of the bench and cells.

The whole 40-cycle transistor run (`make loop-long`), preset to +2 MHz with the reference 20 ps late from edge 3,
ran at tt from the same fit: long_lock_err_ps 0.88 over edges 30 to 39, long_power_mw 14.47, long_cycle_slips 0,
2275 s of CPU and 182 721 steps. Its two FTL decisions both lowered the DAC, but that says nothing: div landed
808 ps after the reference, below the DTC's range at these codes, so the detector read early on every edge while the
align loop walked the DTC down one code a cycle and the threshold still lay 1.23 ns from div at the end. The
sequencer's ALIGN slips the divider into range, which a run started from presets does not do. The script now leaves
long_ftl_sign unmeasured when long_threshold_miss_ps exceeds 5 ps.

The settling runs near the FTL's null (`make loop-null`, design review R13) ran the same way at tt, from the same
fit: lock_err_ps 0.10 at +0.06 MHz (the code nearest 0) and 0.10 at −0.47 MHz, both within the 5 ps limit.

`make crossings-loop` (block and settling runs at slow_cold, fast_hot_low, ss_passive_bcs and ff_passive_wcs) has
not run: the model's fit in main stops before the settling runs at every corner tried so far, and the hand run's
relaxed fit is not a sign-off fit. The loop bench has not run at slow or fast for the same reason.

An earlier form of the bench, with its own injection fit, ran on the cells before the vref tank, the new injection
pair and the AC-coupled dividers: lock_err_ps 0.13 at +2 MHz, 208.6 at −2 MHz (no lock below the one-sided range),
ftl_sign 0, cycle_slips 0, step_left_pct 26.9, power_mw 7.92, and no model_agree_pct because the fitted response
held no lock at the preset.
