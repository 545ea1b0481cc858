# Loop model notes (model)

## 1 Design

The model is the loop sampled once a reference cycle. Its state is the oscillator's lead e (rad) just before a pulse,
measured from the landing phase at which a pulse neither advances nor retards the oscillator. One cycle is

    e[n+1] = (1 - beta(e[n])) e[n] + d,        d = 2 pi (f_free - 32 f_ref) T_ref,

where beta(e) e is the correction of one pulse, read from the injector's measured phase response, and f_free comes from
the tuning law at the band, the DAC code and the temperature. The detector, the DTC and the logic's TRACK registers sit
around that equation in model/loop.py, which follows rtl/ilcm_ctrl.sv register by register: the skip LFSR, the FTL
accumulator (ten DAC bits above six fraction bits), the align loop, the slips near the DTC's ends, the band hops with
the steps that FINE measures at codes 896 and 127, and the lock detector's windows. model/plant.py holds the same laws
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
| temperature | f scales by (1 + drift (T - T_fit)), and var(v) shifts along vtune | band 8 at two vtune values at the far end of the temperature range |
| DAC | vtune(code) = vtune(0) plus the weight of each set bit | operating points at code 0 and each single bit; 511 and 1023 check the sum |
| injection | step(phi) = mean + sum of cos and sin of 2k phi, k = 1 to 3 | the injector bench's phase response at the width code in use |
| DTC | delay linear between measured codes | ten codes: the ends of each coarse tap and the carry at 127 |
| detector | early when div has risen by refd + offset | three bisection rounds of nine detectors |
| path | pulse delay, div latency and DTC delay against temperature | a path deck at both temperatures |
| wake | bias restart, oscillator start-up with the pulses, vtune hold | the bias restart deck, a wake deck of the front end, an rdac deck with 10 us of standby |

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
output noise reaches the oscillator as frequency noise through the tuning law's slope and is added before the high-pass.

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

## 4 Relock

Relock from standby adds the lines below, each from its own run at the corner.

| line | from |
|---|---|
| bias | the bias restart deck: time to 1 % of every output |
| vtune | the rdac deck: vtune's change over 10 us of standby; none when it stays within 0.2 mV, else its settling to half an LSB |
| start-up | the wake deck: time from en to 90 % of the final amplitude, with the pulses on, less the bias restart |
| settling | the model: pulses from the grid error at the end of the start-up until it stays within 2 ps, at the worst FTL residue of -1, 0 and +1 MHz that lies inside the lock range |
