# Loop model notes (model)

## 1 Design

The model is the loop sampled once a reference cycle. Its state is the oscillator's lead e (rad) just before a pulse,
measured from the landing phase at which a pulse neither advances nor retards the oscillator. One cycle is

    e[n+1] = (1 - beta(e[n])) e[n] + d,        d = 2 pi (f_free - 32 f_ref) T_ref,

where beta(e) e is the correction of one pulse, read from the injector's measured phase response, and f_free comes from
the tuning law at the band, the DAC code and the temperature. The detector, the DTC and the logic's TRACK registers sit
around that equation in model/loop.py, which follows rtl/ilcm_ctrl.sv register by register: the skip LFSR, the FTL
accumulator (ten DAC bits above six fraction bits), the align loop, the slips near the DTC's ends and the lock
detector's windows. TRACK hops no band, and an FTL code at a DAC end is a loss of lock, as in the logic. model/plant.py holds the same laws
with the oscillator's phase kept in cycles and the divider edges read from it, for the logic's cocotb bench.

The laws are fitted at each corner by benches/model_runs.py from block runs that the same script makes, and kept as a
JSON parameter set (model/params.py). The model bench (`python3 benches/ilcm_bench.py model`, [[bench]] model in
signoff/ilcm.toml) makes those runs, fits, and prints rj_ps, relock_ns, every jitter and relock line, and the CPU time
and steps of each run. Nothing is shared between corners or benches.

### 1.1 Laws

The laws and their fits are listed below.

| law | form | fitted from |
|---|---|---|
| tuning | 1/(2 pi f)^2 = lc_fixed + lc_step b + lc_grade b^2 + var(v) | bands 0, 4, 8, 12 and 15 at the middle of the DAC's range, and band 8 at seven vtune values |
| temperature | f scales by (1 + drift (T - T_fit)), and var(v) shifts along vtune | band 8 at the middle and a quarter of the DAC's range, at the far end of the temperature range |
| DAC | vtune(code) = vtune(0) plus the weight of each set bit | operating points at code 0 and each single bit; 511 and 1023 check the sum, and a miss of more than 8 LSB stops the bench |
| injection | step(phi) = mean + sum of cos and sin of 2k phi, k = 1 to 3 | the injector bench's phase response at width code 0, the logic's code out of reset |
| DTC | delay linear between measured codes | ten codes: the ends of each coarse tap and the carry at 127 |
| detector | early when div has risen by refd + offset | three bisection rounds of nine detectors |
| path | pulse delay, div latency and DTC delay against temperature | a path deck at both temperatures |
| wake | bias restart, oscillator start-up with the pulses, the frequency's transient after it, vtune hold | the bias restart deck, a wake deck of the front end and a tuning run of the same deck with the core on from the start, an rdac deck with 10 us of standby |

The bank's capacitance is quadratic in the band because its units grow with their index. The varactor's share is the
same in every band, so one band's sweep gives it for all, kept as a table and read with monotone cubic interpolation.

## 2 Interfaces

The functions below are used by the other parts of the project.

| function | returns |
|---|---|
| benches/model_runs.py fit(run, noise) | Parameters at run.corner, from the block runs; noise adds the impulse-sensitivity and .noise runs |
| benches/model_runs.py figures(run, params) | rj_ps, relock_ns and the jitter and relock lines |
| model/loop.py step_response(params, step_s, cycles, df_hz=0) | grid error (s, late positive) before each pulse after a reference phase step, less the locked error |
| model/plant.py Plant(params, temp_c, seed).cycle(controls, ref_edge, period_s) | early, cnt_edges, running of one reference period |
| model/params.py Parameters.load(path), save(path) | the parameter set as JSON |

## 3 Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is an estimate from
simulated sensitivities and device noise.

The oscillator's impulse sensitivity comes from one transient of the free-running front end with 32 differential
charge kicks of 2 fC, six cycles apart and each 1/32 of a cycle later in phase. The shift of the rising crossings after
each kick, against a line through those before it, gives h(phi) in seconds per coulomb. The device noise comes from
.noise at eight points of the same cycle. For each point every inner net of gblc is tied to its transient value
through 1 MH, which is a short at DC and open at every noise frequency, the tank nodes sit on noiseless 1 ohm
resistors, and the tank, the injection pair and both quaddivs hang on them as in the top. The differential voltage
over the two resistors gives the short-circuit noise current into the tank at that point of the cycle. The coil's
noise comes from .noise of the coil alone. The free-running timing density is

    S_x(f) = <h^2 S_i> / (2 pi f)^2,

averaged over the cycle, and the injection high-pass |1 - z^-1|^2 / |1 - (1 - beta) z^-1|^2 shapes it. The rdac's
output noise, taken as v(vtune) - v(vref) from .noise of the rdac and the bias at code 512, reaches the oscillator as
frequency noise through the tuning law's slope and is added before the high-pass.

The other lines are listed below.

| line | source | shaping |
|---|---|---|
| reference | the stated source: -130 dBc/Hz at 1 kHz, -150 dBc/Hz at 10 kHz, a -160 dBc/Hz floor over a 500 MHz input bandwidth | sampled by the pulse, every band up to 500 MHz folded in, then beta^2 / |1 - (1 - beta) z^-1|^2 and the hold |
| pulsegen | the inj node's noise at its rising crossing over its slew | as the reference |
| dividers | quaddiv's and cml2cmos's output nodes at their crossings, in the feedback divider, which holds the same cells as the lanes | none, white at each 2 GHz edge |
| FTL dither | the model's own TRACK over 2^17 cycles, from lock | the error sequence's spectrum inside the band |

An edge's jitter is its output node's noise current integrated into the node's capacitance over the transition,
sigma_t = sqrt(S_i t / 2) / (C x slew). S_i / C^2 is the plateau of S_v (2 pi f)^2 in the .noise run of that node at
its crossing, with the cell's inner nets tied to their values at that instant.

### 3.1 Phase noise by source

The bench prints the free-running phase noise at the tank's 4 GHz carrier, L(f) = (2 pi f_osc)^2 S_x(f) / 2, at
100 kHz, 1 MHz and 10 MHz, with the share of its power that each source carries. The figures are listed below.

| figure | meaning |
|---|---|
| pn_free_100khz_dbc, pn_free_1mhz_dbc, pn_free_10mhz_dbc | free-running L(f) of the oscillator's sources summed (dBc/Hz) |
| pn_free_OFFSET_core_share | the core's white noise (gblc, injection pair and quaddivs at the eight snapshots) |
| pn_free_OFFSET_coil_share | the coil's white noise |
| pn_free_OFFSET_flicker_share | the snapshots' flicker, weighted by the impulse sensitivity |
| pn_free_OFFSET_vtune_share | the rdac's output noise through the tuning slope |

tests/test_phase_noise.py holds the noise path to a known answer. An ideal parallel tank (1 nH at 4 GHz, 500 ohm,
0.6 V peak) whose only noise is its resistor's 4kT/R has the impulse sensitivity sin(phi) / (C A w0), and the path
must give kT / (2P) (f0 / (Q df))^2 within 0.05 dB, that is -126.33 dBc/Hz at 1 MHz. A white vtune density must give
K^2 S_v / (2 f^2).

`make phase-noise CORNER=tt` draws doc/phase_noise.png from the model_params.json that the last model bench run at
that corner left (PN_PARAMS names another set). It shows each source free-running and after the injection high-pass,
the reference, pulse generator and divider lines, and both sums. The FTL's dither is a sequence, not a density, and is
left out. The committed plot comes from the tt run of section 3.2, with XRhold in rppd.

### 3.2 vtune's noise

The rdac's amplifier closes its loop at vfilt, behind its 10 kohm and 3.2 pF. A hold filter follows it: XRhold
(rppd, 400 kohm) to vtune and XChold (cap_cmim, 40 pF) from vtune to vref, a pole near 10 kHz that leaves vtune's
noise far below the injection corner (4.4 MHz at slow, 13.5 MHz at tt). XChold sits on vref because the varactor's
channel sits at vref through the centre tap, so v(vtune) - v(vref) is the varactor's control, and a capacitor to vss
would leave vref's own noise on it in full. The varactor's DC gate current across XRhold is 0.016 mV at code 512 and
0.24 mV at code 0 at tt, and 1.03 mV at code 0 at fast and 105 C (operating points of the bias, the rdac with
XRhold in rhigh of the same value, and the varactor pair).

Before the filter, the model bench gave an oscillator line of 1.060 ps at tt and 3.807 ps at slow (section 6.2), and
split by source the core gave 0.054 and 0.159 ps (design review R26). The attempts below were judged first on the
vtune noise deck alone at slow, with the oscillator line computed from tests/cases/plant_slow.json (beta 0.386), and
then on the whole bench. The hold filters in the table had XRhold in rhigh.

| attempt | v(vtune) - v(vref) at 10 kHz, 100 kHz, 1 MHz, 10 MHz (nV/rtHz) | oscillator line at slow (ps) |
|---|---|---|
| as drawn, XCmiller 0.6 pF | 865, 646, 413, 35 | 2.178 |
| XCmiller 5.4 pF | 860, 503, 164, 35 | 1.170 |
| XCmiller 18 pF | 800, 385, 153, 35 | 1.022 |
| hold filter 400 kohm and 40 pF to vss | 616, 321, 156, 34 | 0.940 |
| hold filter 200 kohm and 40 pF to vref | 729, 99, 6, 0 | 0.294 |
| hold filter 400 kohm and 40 pF to vref, kept | 537, 51, 3, 0 | 0.210 |

A slower amplifier filters vtune itself, but vref alone carries 366, 302, 156 and 34 nV/rtHz at those offsets at slow
(bias block, mostly its bandgap devices), so v(vtune) - v(vref) stops falling near vref's own noise. Only the
capacitor to vref removes that floor.

The first bench run with the filter stopped in the rdac wake deck ("the value never settles within the window").
vref steps by 4.6 mV at sleep and by -5.4 mV at wake and recovers within about 1 us (the bias block's wake tail), and
vtune now follows it through XChold, while v(vtune) - v(vref) stayed between 404.84 and 404.98 mV through the whole
deck at tt. The deck now reads v(vtune) - v(vref), and its code step runs for 100 us, six time constants of the filter.
That run costs 92 to 161 s and 55,170 steps against about 24 s before. XRhold was first drawn in rhigh, and the fast
run with it failed (section 8), so the kept cell has XRhold in rppd. Every figure below comes from the model fitted to
schematic block runs of the kept cell, with `MODEL_WORKERS=2 signoff sim signoff/ilcm.toml model --corner CORNER`.

| figure | tt | slow | fast |
|---|---|---|---|
| beta | 0.492 | 0.199 | 0.646 |
| rj_ps (before the filter) | 0.279 (1.124) | 0.362 (3.810) | 0.292 (0.767) |
| reference (ps) | 0.223 | 0.132 | 0.268 |
| pulsegen (ps) | 0.018 | 0.017 | 0.018 |
| oscillator (ps, before the filter) | 0.090 (1.060) | 0.320 (3.807) | 0.047 (0.691) |
| dividers (ps) | 0.055 | 0.073 | 0.042 |
| FTL dither (ps, before the filter) | 0.127 (0.292) | 0.073 (0.036) | 0.095 (0.192) |
| relock_ns | 2576 | 950 | 167 |
| vtune's time constant from the code step (us) | 16.1 | 19.5 | 13.0 |
| vtune's change over 10 us of standby (mV) | 0.060 | 0.065 | 0.050 |
| pn_free_100khz_dbc, vtune share | -78.3, 0.97 | -74.4, 0.95 | -81.1, 0.96 |
| pn_free_1mhz_dbc, core, coil and vtune shares | -111.9, 0.66, 0.05, 0.29 | -107.0, 0.85, 0.09, 0.06 | -113.9, 0.29, 0.03, 0.65 |
| pn_free_10mhz_dbc, core and coil shares | -133.4, 0.94, 0.06 | -127.3, 0.91, 0.09 | -138.9, 0.90, 0.09 |
| block runs, CPU (s) | 1103 | 917 | 1269 |

The jitter row is met at every corner. The oscillator's line is now mostly the core's own noise, and the reference
sets the total at tt and fast. Free-running, vtune still holds most of L(100 kHz), on the skirt of the filter's pole,
and the injection high-pass removes it there. The runs with XRhold in rhigh gave rj_ps 0.275 at tt and 0.359 at slow
with the same beta, lock range and relock_ns. The relock rows are those of section 6.2, because the model's wake deck holds vtune from its
own source.

The FTL moves its accumulator by one sixty-fourth of a DAC step on each skipped cycle, one in 16 on average, so it
slews one DAC step (161 kHz at tt) in about 8 us and stays far below 1 MHz of bandwidth. Its loop now holds the
filter's pole as well. `python3 benches/ftl_filter_check.py --params SET` took the residues below out in TRACK on
each run's own set at its own time constant, and `--tau 32e-9` on the tt set with XRhold in rhigh gives the loop
without the filter.

| residue (MHz) | tt, 32 ns: rest (kHz), within a step (us) | tt, 16.1 us | slow, 19.5 us | fast, 13.0 us |
|---|---|---|---|---|
| -1.0 | -404, 24.6 | +50, 78.0 | +26, 48.7 | -64, 92.1 |
| -0.5 | -53, 22.1 | -51, 42.9 | +39, 34.7 | -121, 45.6 |
| +0.5 | +190, 0.1 | +43, 29.1 | +31, 23.8 | +213, 19.6 |
| +1.0 | +88, 39.0 | -60, 76.7 | +16, 42.3 | +191, 62.4 |

With the filter the FTL never left its rest by more than one DAC step once it had reached it, and its last 16,384
cycles moved at most 146 kHz peak to peak, so the loop is stable and settles in under 100 us. Calibration waits only
SETTLE_CYCLES (256 ns) after a code in BAND and FINE, and RETURN_CYCLES (1 us) before TRACK, so with the filter those
waits must grow to about five time constants (about 100 us, 12,500 cycles, more than the 13-bit timer holds) for
calibration to read a settled frequency.

The tuning slope is unchanged, and `OSC_WORKERS=2 signoff sim signoff/ilcm.toml osc --corner tt` met its six rows on
the kept cell (span_min_pct 3.26 against span_need_pct 2.42). The carry steps of benches/rdac_steps.py now run
100 us each with a 10 ns maximum step. `python3 benches/rdac_steps.py --corner tt --carries 511` on the kept cell
(schematic) gave a major carry that settles to half an LSB in 12.0 us, peaks at 0.507 mV from its final value, which
is the step itself, and leaves -8236 mV ns, the step times the filter's time constant. The oscillator then moves by
about 160 kHz over microseconds, far inside the lock range. The other carries were not run.

## 4 Relock

Relock from standby adds the lines below, each from its own run at the corner.

| line | from |
|---|---|
| bias | the bias restart deck: time to 1 % of every output |
| vtune | the rdac deck: vtune's change over 10 us of standby; none when it stays within 0.2 mV, else its settling to half an LSB |
| start-up | the wake deck: time from en to 90 % of the final amplitude, with the pulses on, less the bias restart |
| settling | the model: pulses from the grid error at the end of the start-up until it stays within 2 ps, at the worst FTL residue of -1, 0 and +1 MHz that lies inside the lock range |

The oscillator's frequency still moves at the end of the 200 ns wake deck (the tank's common mode recovers slowly from
the core's enable step, pending item gblc_enable_step). The drift that each pulse of the wake deck leaves beyond its correction is
fitted to d_end + a exp(-t / tau), with d_end the mean drift of the wake deck's own last four pulses. The model adds
a exp(-t / tau) to the FTL residue while it settles, for up to 2000 cycles.

The wake deck settles 3.8 to 4.9 MHz away from the tuning run of the same deck with the core on from the start
(wake_settled_mhz and wake_steady_mhz), because the tuning run holds vtune from a source while the wake deck holds it
through the rdac (section 8). The FTL's code is found on the rdac, so the loop returns to the wake deck's own
frequency, and the tuning run's frequency is kept only as a printed check. A grid error read on the other half cycle
jumps by pi between two pulses, and each drift is taken within half a cycle of zero. Refitted this way, the saved
wake decks of the CI run of 2026-12-23 give relock_ns of 160.0, 135.8 and 123.2 at tt, slow and fast, against
144.0, 455.8 and 107.2 from the tuning run's end, and the model bench at tt on the extracted quaddiv gives 135.2 ns
(`signoff sim signoff/ilcm.toml model --corner tt` by hand).

## 5 Block runs and CPU time

The bench runs its decks in two rounds, because the operating point of the second round comes from the tuning law of
the first. It takes as many workers of one ngspice thread each as signoff hands it ($OMP_NUM_THREADS, one in CI), or
MODEL_WORKERS in a hand run. Every run that sets a code or measures a frequency, the injection response or a lock
edge uses the loop run's 5 ps maximum step.

| round | runs |
|---|---|
| first | rdac ends; ten tuning runs (16 ns each and 36 ns at the other temperature; the quaddivs loaded by 20 fF for speed; the frequency is read once the amplitude has reached 90 %); rdac bit weights; rdac standby and code step; DTC bit delays (the dtc bench's delays()); detector offset in two bisection rounds (offset()); bias restart (the bias bench's deck); the path deck at both temperatures; coil and vtune .noise |
| second | one tuning run with the lane buffers and div32, which scales the law onto the loop's loads, followed in the same worker by the injector sweep of 14 pulses with no skipped cycle (injector() of the injector bench, seed 3275) at the loaded frequency; the wake deck (200 ns); the impulse-sensitivity run, whose first 16 ns also give the wake deck's settled frequency, and its eight snapshots; the three edge snapshots |

`make plants` also runs the detector's regeneration, dead zone and noise (aperture() and noise() of the dtc bench),
which cost about four CPU-minutes and are left out of the bench. The loop bench's own fit makes the first round
without the runs at the other temperature, and then the loaded run and the sweep.

### 5.1 CPU time at tt

The architecture allots the bench 9 CPU-minutes a corner on one idle core. The table below gives the steps and the
CPU time of each run at tt, before and after the sweep and the steady run were cut, both from `OMP_NUM_THREADS=1
signoff sim signoff/ilcm.toml model --corner tt` on one worker. The machine ran 5 to 8 other ngspice runs beside
them on its 8 cores, so equal step counts took up to 20 % more or less CPU from run to run, and the step counts are the
figure to compare.

| run | steps before | CPU before (s) | steps after | CPU after (s) |
|---|---|---|---|---|
| tuning, 8 runs at 27 C | 38800 | 211 | 38800 | 182 |
| tuning, 2 runs at 105 C | 19085 | 88 | 19085 | 97 |
| rdac_ends, rdac, rdac_wake | 5573 | 21 | 5573 | 24 |
| dtc_0 | 1016 | 23 | 1016 | 30 |
| bbpd_0, bbpd_1 | 6209 | 47 | 6209 | 69 |
| bias_restart | 0 | 5 | 0 | 6 |
| path_t+27, path_t+105 | 5266 | 36 | 5266 | 32 |
| coil, vtune | 0 | 2 | 0 | 2 |
| tune_loaded | 4838 | 46 | 4838 | 43 |
| prc (injector sweep) | 61777 | 602 | 46788 | 424 |
| startup (wake deck) | 59162 | 372 | 59162 | 423 |
| tune_wake | 4827 | 35 | none | none |
| isf | 14801 | 108 | 14801 | 117 |
| snapshots, 8 and 3 | 0 | 5 | 0 | 7 |
| all block runs | 221354 | 1601 | 201538 | 1455 |

The steps fell by 9 %, and the bench still takes about 24 CPU-minutes at tt on this loaded machine, well over its
allotment. The wake deck and the sweep hold 60 % of it, and neither can be shortened without changing its figure
(section 5.3).

### 5.2 Injector sweep

The old sweep held 4 settling pulses, 18 used pulses, 2 skipped cycles and a closing edge. The model does not use the
skipped cycles, so they are left out. The landing phase of each pulse follows from the one before as
landing + share + step(landing), so the landings of a seed can be predicted from a fitted phase response. This map
reproduced the 18 measured landings of the old sweep at tt, slow and fast within 12 deg. Seed 3275 was chosen from
5000 seeds for its landing gaps over the three corners' phase responses from the last CI run, with the start phase
taken at every 10 deg, the response scaled by 0.6, 1.0 and 1.4 and a drift of 0 and ±6 deg a pulse. The table below
compares it with the old sweep, by the largest gap between landings over the 180 deg fold.

| sweep | worst corner's median gap (deg) | 90th percentile at nominal scale (deg) | largest gap (deg) |
|---|---|---|---|
| old, seed 7, 18 pulses and 2 skips | 35.3 | 39.0 | 70.4 |
| new, seed 3275, 14 pulses | 30.8 | 36.9 | 64.6 |

The new sweep landed with largest gaps of 36, 27 and 37 deg at tt, slow and fast, against 30, 34 and 38 deg for the
old one. beta is the slope of the Fourier fit at its falling zero, and that slope is loosely held by either sweep.
At tt the old sweep's largest gap lay across the lock point (124 to 154 deg), where the new sweep has points at 127
and 145 deg. Both sets lie on one curve (156.9 deg gave -4.27 deg before and 155.6 deg gave -4.23 deg after), so one
fit of all 32 points of a corner is the best estimate at hand. The table below compares the two sweeps with it.

| corner | beta, old sweep | beta, new sweep | beta, both (32 points) | lock edges, old (MHz) | lock edges, new (MHz) | lock edges, both (MHz) |
|---|---|---|---|---|---|---|
| tt | 0.375 | 0.492 | 0.434 | -3.08, +12.81 | -3.21, +12.80 | -3.08, +12.83 |
| slow | 0.271 | 0.199 | 0.220 | -1.37, +8.89 | -1.26, +8.85 | -1.21, +8.86 |
| fast | 0.712 | 0.646 | 0.640 | -9.04, +12.49 | -8.76, +12.03 | -9.13, +12.02 |

The old sweep missed the joint beta by -14, +23 and +11 %, the new one by +13, -9 and +1 %. Fits of 16 of the old
18 points at tt, with no gap over 31 deg, gave 0.335 to 0.420. beta, rj_ps and jitter_ftl_ps therefore carry 10 to
20 % from the sweep's sampling, with 14 pulses as with 18.

### 5.3 Runs kept at their length

Each shortening below was tried on the recorded waves of the last CI run and kept out, because its figure moved.

| run | trial | result |
|---|---|---|
| wake deck, 200 ns | errors up to 160, 120 and 100 ns refitted | relock_ns at tt 2088, 2896 and 160 ns against 2808; at slow 4150 and 4302 ns against 774, and too few pulses at 100 ns; at fast 167, 159 and 159 ns against 167 |
| tuning at the other temperature, 36 ns | read at 24, 20 and 16 ns | 105 C at tt: +0.17, +0.24 and +0.41 MHz (up to 100 ppm, 1.3 ppm/C of drift); -40 C at slow: -0.42, -0.55 and -1.79 MHz |
| tuning, 8 runs | each inner sweep point and each band left out of its own fit | up to 0.059 % at 0.25 and 0.75 of the DAC's range and 0.024 to 0.042 % at band 4, against fit errors of 0.013 to 0.022 % |
| injector sweep, fewer pulses | 16, 14 and 12 of the old 18 kept in order | landing gaps of 35, 52 and 52 deg |

The tuning runs grow within 1 to 3 ns at every corner and temperature, so the 36 ns runs are held by the frequency's
slow drift, not by the growth that set them.

The wake deck's settled frequency was a tuning run of its own deck. The impulse-sensitivity deck is that deck with a
kick source that stays at zero until 16 ns, so its first 16 ns now give that frequency. Their window frequencies agree
within 0.06 MHz. The exponential that extrapolates them gave 3996.22 MHz after against the 3996.54 MHz that the
separate run kept, because its own fit fell back to the last window there. The wake transient moved from 4.89 to
5.28 MHz with it.

## 6 Runs at the corners

Every figure below comes from the model fitted to schematic block runs, with `signoff sim signoff/ilcm.toml model
--corner CORNER` from the worktree's root on two workers (MODEL_WORKERS=2). Wall and CPU are those of the whole
command, and the block runs' own CPU is the sum of ngspice's analysis times.

| figure | tt | fast | slow |
|---|---|---|---|
| wall time (s) | 533 | 535 | 455 |
| CPU of the command (s) | 977 | 980 | 831 |
| block runs, CPU (s) | 958 | 962 | 811 |
| beta at zero offset | 0.626 | 0.693 | 0.386 |
| lock range (MHz) | -7.94 to +11.55 | -8.59 to +14.95 | -2.56 to +9.05 |
| rj_ps | 1.262 | 1.062 | 2.480 |
| reference (ps) | 0.262 | 0.282 | 0.192 |
| pulsegen (ps) | 0.021 | 0.019 | 0.024 |
| oscillator (ps) | 1.233 | 1.021 | 2.470 |
| dividers (ps) | 0.055 | 0.042 | 0.073 |
| FTL dither (ps) | 0.018 | 0.067 | 0.066 |
| relock_ns | 552 | 51.2 | 72.0 |
| bias (ns) | 13.7 | 10.0 | 20.7 |
| vtune (ns) | 0 | 0 | 0 |
| start-up (ns) | 18.3 | 17.1 | 19.2 |
| injection settling (ns) | 520 | 24 | 32 |
| grid error after start-up (ps) | +37.2 | -3.0 | -8.3 |
| wake transient, amount (MHz) and time constant (ns) | +0.97, 1000 | +0.64, 1000 | none (5 ns, no amount) |
| wake deck's last error (ps) and its last move (ps a pulse) | 8.2, -0.75 | 7.7, -0.03 | -61, slipping |

The jitter row is met at tt and fast and missed at slow, and the oscillator's line is nearly all of it at every
corner. At slow the pulse holds the oscillator less (beta 0.39, R14), so the injection's high-pass corner falls and
more of the oscillator's noise passes. The relock row is missed at tt.
There the start-up error of 37 ps alone settles in 5 pulses at every residue, with beta 0.63 and the residues well
inside the lock range, so neither beta, nor the lock range, nor the start offset is the cause. The cause is the
frequency's transient after the wake. In the wake deck each pulse's drift beyond its correction went from -4.3 to
-2.0 MHz over 20 pulses and was still moving at the end, while the same deck with the core on from the start settled
at -4.26 MHz. An exponential about that end cannot follow a drift that moves away from it, so the fit takes the
1 us bound, and the model carries about 1 MHz of extra offset for hundreds of cycles (65 cycles at the -1 MHz
residue). The transistor wake deck agrees that the relock is slow, because its error was 8.2 ps and still moving
0.75 ps a pulse after 200 ns. The fix belongs to the core's enable (gblc_enable_step), not to the model. The figure
itself rests on the 1 us bound of the transient and must be taken as a lower bound of the time that the wake deck
shows, not as an estimate.

At fast the start-up error is only -3 ps and the transient is small, so the relock settles in 3 pulses. The
transistor wake deck there ends 7.7 ps late and still moving 0.03 ps a pulse, which is the locked error of its own
-3.5 MHz offset, not of the FTL's residue that the model takes.

At slow the wake deck runs 5.53 MHz below 32 x f_ref, outside the lock range, and slips half a cycle every 6 or 7 pulses, so
its drift cannot be fitted and the 72 ns of the model rests on the FTL's residue alone. The second round's band and
vtune come from the law before the loaded run scales it, so the injector and impulse-sensitivity decks run 4.4 to
6.5 MHz below the target and the wake deck 3.5 to 5.5 MHz below it, at every corner. The loaded run must move into the first round at
band 8, so that the operating point comes from the loaded law and the wake deck runs near the FTL's null. That
change is not made yet.

### 6.1 Plant sets

The logic bench reads tests/cases/plant_tt.json, plant_slow.json and plant_fast.json, which `make plants` writes on
two workers with the detector's aperture runs besides. The table below lists what each set holds.

| set | block runs, CPU (s) | beta | lock range (MHz) | drift at fixed codes (ppm/C) | detector aperture |
|---|---|---|---|---|---|
| tt | 1071 | 0.626 | -7.94 to +11.55 | -34.1 | 0.092 ps of noise |
| fast | 987 | 0.693 | -8.59 to +14.95 | +34.3 | no clean decision 0.30 ps from the flip, taken as noiseless |
| slow | 998 | 0.386 | -2.56 to +9.05 | +4.7, missing the -40 C runs by 0.78 % | no clean decision 0.30 ps from the flip, taken as noiseless |

The tt and fast sets were written before the tuning runs at the other temperature were lengthened to 36 ns, so
their drift comes from 16 ns runs. A tt set written again with the current script (901 s of wall time, 1392 s of block
CPU) gave -24.1 ppm/C and the same beta, lock range, rj_ps and relock_ns, but tests/test_logic_bench.py's
the ramp test of the time (since replaced by test_ramp_profile_paces_in_one_band) failed, so the committed tt set is
the earlier one.

### 6.2 Runs of the current tree

The figures in the tables above came from an earlier tree. The table below gives the current tree's figures from the
model fitted to schematic block runs on one worker, before the sweep and the steady run were cut (the last CI run,
whose figures the tt hand run `OMP_NUM_THREADS=1 signoff sim signoff/ilcm.toml model --corner tt` repeated exactly)
and after (hand runs of the same command at each corner). The CPU time of the CI run is that of an oversubscribed
machine, the hand runs' that of a machine with 5 to 8 other runs on its 8 cores.

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| block runs, steps | 221354 | 201538 | 182856 | 167498 | 226500 | 206603 |
| block runs, CPU (s) | 1601 (hand run) | 1455 | 2203 (CI) | 1238 | 2853 (CI) | 1640 |
| beta | 0.375 | 0.492 | 0.271 | 0.199 | 0.712 | 0.646 |
| lock_lo_mhz | -3.08 | -3.21 | -1.37 | -1.26 | -9.04 | -8.76 |
| lock_hi_mhz | +12.81 | +12.80 | +8.89 | +8.85 | +12.49 | +12.03 |
| rj_ps | 1.396 | 1.124 | 2.967 | 3.810 | 0.693 | 0.767 |
| reference (ps) | 0.189 | 0.223 | 0.157 | 0.132 | 0.287 | 0.268 |
| pulsegen (ps) | 0.015 | 0.018 | 0.020 | 0.017 | 0.019 | 0.018 |
| oscillator (ps) | 1.381 | 1.060 | 2.825 | 3.807 | 0.628 | 0.691 |
| dividers (ps) | 0.055 | 0.055 | 0.073 | 0.073 | 0.042 | 0.042 |
| FTL dither (ps) | 0.042 | 0.292 | 0.891 | 0.036 | 0.024 | 0.192 |
| relock_ns | 2808 | 2576 | 774 | 950 | 167 | 167 |
| bias (ns) | 87.7 | 87.7 | 45.6 | 45.6 | 111.2 | 111.2 |
| vtune and start-up (ns) | 0 | 0 | 0 | 0 | 0 | 0 |
| injection settling (ns) | 2720 | 2488 | 728 | 904 | 56 | 56 |
| startup_error_ps | 6.45 | 6.43 | 34.06 | 36.39 | 49.02 | 48.50 |
| wake transient (MHz, ns) | 4.89, 1000 | 5.28, 1000 | 11.00, 168 | 10.75, 172 | 1.18, 14.2 | 1.36, 14.2 |

The temperature law's miss and the wake deck's last move a pulse are unchanged. The wake deck's errors are read
against the fitted lock point, so they moved with the phase response, and every other change in the table follows
from the new sweep's beta and from the settled frequency of the wake deck (section 5.3). The jitter row stays met at
tt and fast and missed at slow, and the relock row stays missed at tt and slow and met at fast.

## 7 Planted fault

tests/faults/injpair_narrow_switch.patch draws both injection switches at 1.4 um instead of 14 um. In the CI run of
2026-12-23 signoff aimed it at the jitter row, and it was not caught: under the patch the model bench stopped at tt (the
fitted response never holds the oscillator at zero offset, lock range +0.03 to +1.83 MHz) and at slow (the landing
phases left a gap of 50 degrees), and at fast it ran with beta 0.070 and gave rj_ps 0.370, still within 1.5 ps,
because with vtune's hold filter little of the oscillator's noise is left for the weaker injection to let through.
relock_ns rose there from 107.2 to 467.2 ns, so signoff/ilcm.toml now aims the fault at the relock row, whose fast
item it moves from met to missed. The fault reran the model bench at three corners one after another, which the CI's
time could no longer carry once the benches took the extracted quaddiv, so signoff/ilcm.toml aims it at the inject
bench's row inject_beta_tt (beta at the FTL's lock point, at least 0.3 at tt, as the architecture asks). On a
patched copy at tt the inject bench gave w0_ftl_beta 0.079 against 0.377 in the CI run and lock edges of +0.13 and
+1.73 MHz (`signoff sim signoff/ilcm.toml inject --corner tt`, first drawing of the quaddiv).

## 8 Failures met

Each failure below was met while the bench was built, with its cause and fix.

| failure | cause | fix |
|---|---|---|
| the tuning runs drifted by 125 MHz in 24 ns | the tank was started with `.ic` at 0.62 and 0.58 V; with the tank's DC now hung from vref, the held nodes pulled vref up through the coil and ct, and vref then fell for tens of ns | a 20 fC differential charge kick starts the tank about its own DC |
| vtune sat 13 mV above its source in the tuning runs | the varactor's rectified current through the 10 kohm of the first rdac's output network | vtune is held through 100 ohm with the rdac's 3.2 pF, as the new rdac's amplifier, whose feedback is taken after the filter, holds it once settled |
| the tanh varactor law missed a point by 0.57 % | the turned varactor's C-V is steep near 0.75 V and flat on both sides, which one tanh cannot follow | the varactor's share is a table from one band's sweep, read with monotone cubic interpolation |
| the first injection sweeps showed steps of -110 deg landing at one phase | a steady reference offset falls into a repeating orbit once a pulse nearly resets the phase | the injector bench's sweep, whose intervals add a spread share of half a cycle |
| a sweep of 10 pulses left a 65 deg gap in the landing phases | too few pulses for the injector's coverage check | 16 pulses |
| the start-up's 90 % point came at the end of the run | each pulse dips the amplitude by about 6 %, which the envelope took for an unfinished start-up | the envelope leaves out 2 ns after each pulse |
| the relock's vtune line came out at 0.15 s | a code step 380 ns before standby had not settled through the rdac's amplifier (92 ns time constant), which the line took for a drift in standby | standby at a steady code; the code step follows the wake |
| the model relocked in 2 pulses where the transistor wake run took about 8 | after the wake the oscillator's frequency settles for tens of ns (tank common mode, core bias), which a drift of 2 ps a cycle turns into a lasting error | the wake run is 130 ns long, and the drift over the pulse correction is fitted to an exponential that the relock iteration carries |
| the rdac transfer was read wrongly | the segment-end interpolation of the two-level string did not fit the new R-2R ladder | code 0 and each single bit, summed, with 511 and 1023 as checks |
| the bench took 23 CPU-minutes at tt | the detector's aperture runs, a 12-pulse injector sweep with its own free run, and 13 tuning runs | aperture left to `make plants`, the injector on the loaded law's frequency, 10 shorter tuning runs |
| the model still fitted the injection at width code 1 | model/params.py kept code 1 after the logic's reset moved to code 0 | every deck and the set take code 0 from WCODE in benches/model_runs.py |
| the relock at tt never settled in 400 cycles | the wake transient was fitted with its end free; the wake run's drift still moves at 200 ns, so the end and the time constant traded against each other and gave -0.90 rad over 1 us about an end of +0.66 rad, far outside the lock range | the end is the wake deck's own settled frequency from a tuning run with the core on from the start, and the relock may take up to 2000 cycles, so a slow relock gives a figure |
| the temperature fit gave +3.2 mV/C of varactor shift and -330 ppm/C, so warmer runs came out faster at a fixed code | two runs at the other temperature on a nearly straight C-V leave the shift and the drift undetermined | the shift is held at zero and the drift must meet both runs within 0.1 % |
| the tuning runs at ss, 1.14 V and -40 C read 3822 and 3635 MHz against 3768 and 3709 MHz at 105 C | the tank there grows for 10 to 20 ns, and the 16 ns run was read while it grew | the runs at the other temperature last 36 ns, the frequency is read once the amplitude has reached 90 %, and they sit at the middle and a quarter of the DAC's range, away from the code-0 end |
| the path deck's operating point failed at ss and -40 C in the bias's pnp | gmin and source stepping both failed there | 1 Tohm shunts on every node (rshunt) in the path deck |
| at ss and -40 C the drift alone missed the two runs by 0.8 %, and the threshold shift could not meet them either | the tuning slope between the two runs doubles at -40 C (-935 against -474 MHz/V), with the swing at 0.34 to 0.41 V against 0.7 V at 105 C | the drift alone is kept and its miss printed as temperature_law_miss_pct; a miss over 2 % stops the fit |
| the rdac wake deck stopped the bench with the hold filter in place ("the value never settles within the window") | vref steps by 4.6 mV at sleep and -5.4 mV at wake, and vtune now follows it through XChold while v(vtune) - v(vref) holds within 0.14 mV | the deck reads v(vtune) - v(vref), and its code step runs for 100 us |
| FTL dither of 1851 ps at fast, with 32 slips in the dither run | with XRhold in rhigh, the rdac transfer deck's first operating point at fast settled at vtune 0.60 V for code 0 (rdac_ends gave 0.947 V), so every code's weight was wrong (dac_sum_miss_lsb -957 and -1077) and the model's DAC stepped by 30 MHz between codes 256 and 257 | XRhold in rppd, which converges to 0.947 V on the same deck; the transfer now stops the bench when 511 or 1023 misses the sum of its bits by more than 8 LSB (0.54 to 1.25 LSB at tt, slow and fast in the CI run of 2026-12-23 on commit 2a24691) |
| the bench's second round waited 330 to 390 s for the injector sweep after every other run | the sweep needs the loaded frequency, so it ran alone after the loaded run | the loaded run and the sweep are chained in one worker, beside the wake, impulse-sensitivity and edge runs |
| the bench took 46 CPU-minutes at tt in CI and 27 in a hand run on one worker, over its 30-minute time-out | the injector sweep's 25 edges (38 % of the CPU) and the wake deck's 200 ns (23 %), with a steady run that repeated the impulse-sensitivity run's first 16 ns | a sweep of 14 pulses without skipped cycles on seed 3275 and the steady frequency read from the impulse-sensitivity run, 9 % fewer steps; the bench still needs about 24 CPU-minutes |
| relock at slow read a wake transient of 8.9 MHz decaying in 110 ns in the CI run of 2026-12-23 | the steady run holds vtune from a 100 ohm source, while the wake deck holds it through the rdac, whose hold capacitor returns the varactor gates' 8 GHz current through vref; the two settle 4.47 MHz apart at slow (probed decks, doc/notes/support.md section 2.7), and the fit took the gap for a slow transient | the transient is fitted about the wake deck's own last four pulses (section 4), with each drift taken within half a cycle of zero |
| the model and loop benches stopped at slow in the CI run of 2026-12-23 on commit 957596d ("landing phases leave a gap of 52 deg") | the injector sweep's 14 landing phases, on the tank that the extracted quaddiv loads, left a gap over the 45 deg allowed | 18 pulses; by hand on the extracted quaddiv the model bench gave rj_ps 0.267 and relock_ns 63.1 at slow and 0.228 and 112.7 at fast, and the loop bench at slow met lock (0.761 ps) and model_agreement (12.2 %) |
| the model bench at tt with 18 pulses stopped on "time must rise strictly" | wrdata prints seven digits, so two steps under 0.1 fs apart near 164 ns printed the same time | the sweep's reader drops the second of two equal times; by hand at tt afterwards the model bench gave rj_ps 0.230 and relock_ns 135.2 |
