# Sizing tables, bias and rdac notes

## 1 Sizing tables

tables/make_tables.py sweeps sg13_lv_nmos and sg13_lv_pmos at W = 1 um and L = 0.13, 0.26 and 0.5 um, with VDS held
at 0.6 V and |VGS| stepped from 0 to 1.2 V in 50 mV steps. One DC sweep per device and corner covers all three
lengths. The figures come from the operating-point values of the PSP instance inside the kit subcircuit (ids, gm,
gds, fug, vth), and ft is the model's fug, which includes the overlap capacitances. The inverter for the FO4 delay is
the project's own (Wn 1 um, Wp 2 um, L 0.13 um). It is driven by a copy of itself and drives four copies, which drive
sixteen. `python3 tables/make_tables.py` rewrites every table in a few seconds.

The files and their columns are listed below.

| file | columns |
|---|---|
| gmid_nmos_CORNER.csv, gmid_pmos_CORNER.csv | l_um, vgs_v, id_w_ua_um, gm_id_per_v, ft_ghz, gm_gds, vth_v |
| fo4.csv | corner, tphl_ps, tplh_ps, fo4_ps |

The FO4 delays from the last run are given below.

| corner | FO4 (ps) |
|---|---|
| tt | 68.7 |
| slow | 94.7 |
| fast | 50.5 |

Note that the kit's NMOS threshold at L = 0.5 um (0.29 V) is well below that at 0.13 um (0.46 V). It comes from the
halo implants (reverse short-channel effect), and it is why the longer devices make better pass switches near
mid-rail.

## 2 Bias

### 2.1 Design

bias holds two references. A bandgap gives vref, the IP's one supply-independent voltage, from which the tank's
centre tap and the rdac hang. A beta multiplier gives the currents of the core, the dividers and the lane buffers.
vref stays on through standby, so the tank's DC and vtune never move, and only the beta multiplier stops.

The bandgap is a current-mode (Banba) core on two pnpMPA emitters of 8 um2 and 192 um2 (24 units). Its error
amplifier holds both emitter nodes equal, so VT ln 24 lies across R1 (82 kohm) and VEB across each R2 (540 kohm). The
sum of the two currents, about 2.3 uA a branch at tt, is copied into R3 (131 kohm) to give 0.30 V. The three copies
are cascoded and biased about 0.2 V below vdd, so they see the same drain voltage whatever the emitters do with
temperature. A weak start-up pulls the mirror gate down until the emitters conduct.

A unity-gain buffer drives vref. Its input stage is a PMOS pair at 0.3 V with a cascoded NMOS mirror, and its output
is a flipped voltage follower (XNbfol, XPbsrc, XNbsink) that sources up to about 12 uA and sinks without limit. The
follower's local loop gives vref an output impedance of a few ohm at DC, so the rdac's and the tank's currents do
not move it.

The beta multiplier runs 20 uA a branch (XN1 and XN2 at K = 4 over a 3.8 kohm rppd). gblc and both quaddivs mirror
50 uA from 2.5 copies of XP4. The six cml2cmos inputs only terminate their lines in a diode, so they get 5 uA each.
en = 0 clamps vbp to vdd and vbn to vss. The cell holds no filter capacitor, so no node is left floating in standby.

gblc takes only 18 uA of its 61 uA feed from the beta multiplier at tt. The other 42 uA come from vref across 7.4 kohm of
rsil, a current that falls as the temperature rises, so that the core keeps its start-up margin at ss and -40 C
(doc/notes/vco.md, sections 1.2 and 5). XNcf carries that current as a follower whose source cfs sits at vref.
Its gate cfg comes from XNcr, a diode-connected quarter of the vref follower XNbfol at the same current density,
which hangs from vref on a quarter of XPbsrc's current (2.7 uA at tt). cfg therefore sits where bfg does, and
nothing but XNbfol's gate loads bfg. XNcr stays on in standby. In standby XNcf's drain (XNcd) and foot (XNcen) are
opened and a weak switch (XNchold) ties cfs to vref, so that XNcf's gate and source are at their running levels
when en rises. Section 2.6 gives the reason.

The ports are listed below.

| port | direction | function |
|---|---|---|
| en | in | 1 active, 0 standby |
| ibias_gblc, ibias_qdl, ibias_qdf | out | 50 uA into the consumer's diode |
| ibias_c2c0 to ibias_c2c3, ibias_c2cf, ibias_c2cd | out | 5 uA into the cml2cmos terminations |
| vref | out | 0.30 V, on in standby |
| vdd, vss | supply | 1.2 V, ground |

### 2.2 Results

The figures below come from `python3 benches/bias_restart.py --corner C` on the schematic. Each output feeds its
consumer's diode (4 um / 0.5 um for gblc, 4 um / 0.26 um for the others) with 20 fF, and vref carries the tank's
centre tap (0.5 kohm and 10 pF) and 30 fF for the rdac's rail buffer gate. en rises at 20 ns with 40 ps edges
behind 200 ohm from the standby operating point. The settled values are the averages over the 20 ns that end 2 us
after wake, and restart is the time until every output stays within 1 % of its settled value. The early errors are
vref's and gblc's output's averages over 2 ns about 50 ns after wake, less their settled values. Total power includes
the nine output currents, and core power leaves them out. vref's supply sensitivity comes from operating points at
vdd +-1 %. The run uses trap with a 50 ps maximum step.

| figure | tt | slow | fast |
|---|---|---|---|
| vref (V) | 0.3010 | 0.3019 | 0.2999 |
| vref supply sensitivity (mV/V) | 1.42 | 4.21 | 0.36 |
| vref in standby (V) | 0.3010 | 0.3019 | 0.2999 |
| restart (ns) | 12.3 | 19.2 | 9.5 |
| vref 50 ns after wake less its settled value (mV) | -0.112 | -0.103 | -0.112 |
| gblc output 50 ns after wake less its settled value (%) | -0.020 | -0.015 | -0.023 |
| gblc output (uA) | 61.97 | 50.54 | 82.09 |
| cml2cmos output (uA) | 5.29 | 5.41 | 5.54 |
| core power (uW) | 129.5 | 111.3 | 164.2 |
| total power (uW) | 362.6 | 323.1 | 441.6 |
| standby power (uW) | 29.7 | 28.1 | 35.1 |

The slowest output is the lane quaddiv's line (qdl) at every corner. vref's output impedance was checked
by AC current injection on the same cell with the centre-tap load (scratch deck, not kept): 8 to 28 ohm at DC and a
peak of 0.8 to 1.3 kohm near 10 MHz over tt, fast, slow and cold, and fast, hot and low. The old centre-tap divider
had 2.5 kohm at every frequency. At power-up the bandgap needs about 2 us to reach 0.30 V, because the error
amplifier slews the large mirror gates. This happens once, since vref never stops.

### 2.3 Crossings

`make crossings-support` ran the same bench at the four crossings, with the figures below. These runs were made on
the cell before the change of section 2.6, with restart judged at 200 ns, and have not been repeated.

| crossing | vref (V) | sensitivity (mV/V) | restart (ns) | gblc output (uA) | total power (uW) | standby (uW) |
|---|---|---|---|---|---|---|
| slow_cold | 0.2982 | -4.87 | 13.8 | 31.0 | 171.8 | 15.0 |
| fast_hot_low | 0.3055 | 7.06 | 14.5 | 73.6 | 419.4 | 46.3 |
| ss_passive_bcs | 0.3065 | -1.40 | 20.6 | 63.6 | 367.2 | 43.7 |
| ff_passive_wcs | 0.2968 | 0.36 | 9.0 | 47.2 | 282.3 | 17.9 |

vref stays inside 0.27 to 0.34 V everywhere. The output current follows the beta multiplier's constant gm and ranges
from 31 to 74 uA over the crossings, as it did before.

### 2.4 Power

The 0.3 mW allotment is missed at every corner (section 2.2). The cell before the change of section 2.6 drew
359.2 uW at tt in the same bench, so XNcr adds 3.2 uW. Of the total at tt, 194 uA (233 uW) are the nine outputs
(gblc 62 uA, each quaddiv 50 uA, the cml2cmos terminations 32 uA), 42 uA the mirror diode of gblc's falling share,
40 uA the beta multiplier and about 26 uA the bandgap, the vref buffer and XNcr. The 50 uA outputs can only shrink if their consumers scale their
diodes. Before the cut the nine outputs carried 50 uA each and the core 50 uA a branch, 682 uW in all.

### 2.5 Failures and fixes

The failures met and their fixes are listed below.

| failure | cause | fix |
|---|---|---|
| vref followed vdd by up to 24 mV/V | a systematic offset of the bandgap's amplifier, from the drain voltages of its mirror load, moved with vdd | load sized at the copies' current density, pair lengthened to 4 um, copies cascoded, 24 emitters for 82 mV across R1; 0.4 to 4.4 mV/V at the three corners |
| vref settled in 400 to 700 ns with ringing after a 0.1 pC kick on the centre tap | the two-stage buffer's class-A output had up to 12 kohm near 10 MHz and 184 ohm at DC | flipped-follower output: 8 to 28 ohm at DC, 0.1 pC kicks settle to 1 mV in 56 to 126 ns (scratch deck, not kept) |
| the bandgap relaxed with a 1.2 us period at -40 C | the cascode bias left the copies' cascodes without headroom at VEB = 0.8 V, and an 8 um pair slowed the amplifier | cascode bias 0.6 V below vdd, pair 8 um / 4 um |
| restart took 92 ns at fast and never ended in 200 ns at ff_passive_wcs | the isolated filter capacitors, left at a rail by a long standby, were switched back onto vbp and vbn at wake (case C5) | the filter capacitors (96 fF on vbp, 294 fF on vbn) are removed; the mirror gates, an estimated 140 fF on vbp, filter the line at much the same corner; restart 9 to 21 ns |
| total power 0.66 mW | nine outputs of 50 uA and a 50 uA core | 20 uA core, 5 uA for the six cml2cmos terminations |
| vref 5.8 mV and gblc's output 2.6 % low 50 ns after wake at tt, with a tail near 180 ns | XNcf's gate hung on bfg through 100 kohm and 1 pF, and cfs floated to 0.68 V in standby, so the gate charge at wake loaded the buffer and moved vref | gate from its own replica, cfs tied to vref in standby (section 2.6) |

### 2.6 Wake

When en rises, XNcd and XNcen close and XNchold opens. XNcf's gate and source are already at their running levels, so
the falling share returns with the beta multiplier's share, and XNcf's gate takes only the small charge of its own
drain's step. That charge flows through XNcr into vref.

The limits at tt, slow and fast are 0.3 mV for vref and 0.2 % for gblc's output 50 ns after wake, against the settled
values 2 us after wake (section 2.2). The attempts are listed below, with the bias bench's early errors and restart
time (`python3 benches/bias_restart.py --corner C`, schematic).

| attempt | cell | vref at 50 ns (mV), tt, slow, fast | gblc at 50 ns (%), tt, slow, fast | restart (ns), tt, slow, fast |
|---|---|---|---|---|
| 0 | XNcf's gate on bfg through 100 kohm and 1 pF, foot opened in standby | -5.77 at tt | -2.58 at tt | 226 at tt |
| 1 | XNcr drives cfg, drain and foot opened and cfs tied to vref in standby | -0.112, -0.103, -0.112 | -0.020, -0.015, -0.023 | 12.3, 19.2, 9.5 |

Attempt 0 is the failure of section 2.5. Its tail came from cfs, which floated to 0.68 V in standby and fell to
0.29 V at wake. The gate charge dipped cfg, which refilled from bfg through 100 kohm, so the buffer was loaded for
about 180 ns. In attempt 1 at tt vref rises 3.2 mV for about a nanosecond after en and is within 0.2 mV of its
settled value from 5 ns on.

gblc's output is 61.97, 50.54 and 82.09 uA at tt, slow and fast, against 61.91, 50.40 and 82.07 uA before. At tt
it is 66.02 and 62.04 uA at -40 and 105 C, against 65.97 and 61.81 uA (operating points of the bias bench's loads,
scratch deck, not kept). XNcr's finger is half as wide as XNbfol's, which puts cfg 6 mV above bfg at tt.

The bias bench's first runs of attempt 1 used a 100 ps maximum step. At fast the sensed currents then rang by
0.55 % from step to step, and restart was read as 868 ns, because the settling test compared every sample with the
last one. The bench is back at 50 ps, and restart is judged against the settled window's average.

### 2.7 Relock in the model bench

The model bench's wake deck now holds the transistor rdac at a code, so the oscillator sees vtune's own wake. The
figures below come from `MODEL_WORKERS=2 signoff sim signoff/ilcm.toml model --corner C` (model fitted to schematic
block runs).

| run | relock_ns, tt | slow | fast |
|---|---|---|---|
| before (CI, the cell of attempt 0) | 2576 | 950 | 167 |
| bias of attempt 1; wake deck on the rdac at the code of the unscaled law's operating point; bias bench at 100 ps | 136.7 | 4392 | 972 |
| as above, with the wake deck at the code that puts the loaded law on 32 x f_ref and its own steady run; bias bench at 50 ps | 136.8 | 272.2 | 91.4 |

At tt the run of the second row gave beta 0.433, a start-up error of -32.7 ps, a wake transient of 41.8 MHz decaying in 18 ns,
and 136.7 ns made of 12.3 ns of bias restart, 12.4 ns of start-up and 112 ns of injection settling. The transistor
wake deck itself settled within 2 ps 145 ns after wake. At slow the same run's wake deck ran outside the lock range
(beta 0.195, -1.31 to +8.82 MHz) and slipped 22 ps a pulse, so its transient could not be fitted (7.8 MHz at the
1 us bound). At fast its bias line was the 868 ns of the step fault above, and the rest came to 104 ns.

In the run of the third row at slow the wake deck no longer slipped (last error -0.42 ps, still moving 1.75 ps a
pulse), and the fit gave a wake transient of 14.3 MHz
decaying in 22.7 ns. The 272.2 ns are 19.2 ns of bias restart, 13.0 ns of start-up and 240 ns of injection settling
from a start-up error of -51.8 ps at beta 0.193. With the wake transient decaying within about 23 ns, the relock at
slow is held by the weak injection there (beta 0.19, lock range -1.32 to +8.81 MHz), and the row stays open at slow.

At fast the same run gave 91.4 ns (9.5 ns of bias restart, 9.9 ns of start-up, 72 ns of injection settling, beta
0.678), with a wake transient of 32.5 MHz decaying in 13.7 ns. At tt the third row's run gave 136.8 ns
(12.3 ns of bias restart, 12.5 ns of start-up, 112 ns of injection settling, beta 0.436), with a wake transient of
43.5 MHz decaying in 17.9 ns. The jitter row moved with beta: rj_ps was 1.379, 4.367 and 0.822 at tt, slow and fast
in the third row's runs.
The bias restart deck now runs for 2.14 us and took 25.2 CPU-seconds at fast in that run.

The wake deck of the CI run of 2026-12-23 at slow was copied with probes and run by hand (schematic, one thread, 5 ps
maximum step as in the bench). Each figure below is the mean over the window from 1 ns after a pulse to 0.3 ns before
the next, and the 8 GHz ripple is the second harmonic of vtune over 10 ns.

| deck at slow | vtune held by | pulses | settled frequency (MHz) | 8 GHz ripple on vtune (mV) |
|---|---|---|---|---|
| wake deck | rdac | on | 4005.4 at 131 ns, 4005.7 at 187 ns | 21.6 |
| wake deck | rdac | off | 4006.2 from 300 ns | 21.6 |
| steady tuning deck, core on from the start | source, 100 ohm and 3.2 pF | off | 4001.7 | 5.2 |
| steady tuning deck | rdac | off | 4006.3 | 21.5 |

The decks with the rdac settle 4.47 MHz above those with a held vtune, while every probed DC level agrees within 1 mV.
The varactor gates draw current at 8 GHz, and through the rdac's hold capacitor it returns through vref, which carries
21 mV at 8 GHz. The bench fits the wake transient about the steady deck's frequency, so the 4.47 MHz was read as a
transient of 8.88 MHz decaying in 110 ns. Refitted about the wake deck's own settled frequency on the CI fitted set,
the same errors give 7.8 MHz decaying in 20.1 ns and a relock of 159.8 ns. The part that decays comes from both
quaddivs' clock bias vb, which is 0 V in standby and recovers with a time constant of 21 ns (74 mV low 41 ns after
wake, about -129 MHz/V, 9.5 MHz), and from gblc's common-mode loop (9 ns). vref dips 7.6 mV about 90 ns after wake and
recovers at about 0.06 mV/ns. vtune follows it within 1 mV, so that tail moves the frequency by only about +0.7 MHz
between 130 and 280 ns (about 116 MHz/V on the tank's level).

The attempts are listed below. The probed figures come from the probed wake deck's errors on the CI fitted set, with
the steady frequency read from the first 16 ns of the probed steady deck.

| attempt | change | wake transient at slow (MHz, ns) | relock_ns at slow | run |
|---|---|---|---|---|
| 0 | cells of the CI run | 8.88, 110.0 | 455.8 | model bench in the CI run of 2026-12-23, model fitted to schematic block runs |
| 1 | xcvg, 4 pF from vtune to ct in tank | 17.9, 16.5 | 143.7 | probed decks; `MODEL_WORKERS=2 signoff sim signoff/ilcm.toml model --corner slow` stopped in the injector sweep (landing phases leave a gap of 51 deg) |
| 2 | attempt 1, and both quaddivs' clock bias left on in standby | 0.0, 11.8 | 59.3 | probed decks only |

Attempt 1 cuts the 8 GHz ripple on vtune to 3.9 mV, and the wake deck then settles within about 0.3 MHz of the held
steady deck, so the fit no longer finds a long tail. Its model bench run gave no figure, so the relock row is not
shown met. Attempt 2 also removes the 21 ns transient, but it adds 26 uW of standby power at slow, and it is not
kept. In both probed attempts the figure moves by up to 96 ns when the steady frequency is taken from 300 ns instead of
16 ns, because the 16 ns read lies about 0.7 MHz low. Neither attempt is in the cells of this tree, because the model
bench has given no figure on attempt 1. The more direct repair is in the bench, whose steady run must hold vtune
through the rdac as the wake deck does, so that the wake transient is fitted about the frequency that the wake deck
settles to.

## 3 rdac

### 3.1 Design

rdac is a ten-bit voltage-mode R-2R ladder of rppd (arms 100 kohm, legs 200 kohm, 0.5 um wide) followed by a
non-inverting amplifier of gain 3.18. The ladder runs between vlad, a local copy of vref, and vss. A leg goes to vlad
when its code bit is low, so code 0 gives the top of vtune. An offset resistor from vlad to the ladder's output
lifts code 1023 to 0.45 V. vtune is therefore vlad (1.50 + 1.67 D / 1024) with D the inverted code, a ratio of
vref and of rppd only.

Every ladder resistor has a cap_cmim across it in the same ratio (0.30 pF on an arm), less each node's own 28 fF to
vss from its rppd, so the division is the same at every frequency and a code step leaves no internal skew. The
capacitors draw up to 0.15 pC from the rail at a major carry. vlad therefore comes from its own buffer (a PMOS pair
with a cascoded mirror and a flipped follower, as in bias) with a 20 pF reservoir and an AC-coupled PMOS that
sources tens of microamps while a step lasts. vref drives only that buffer's gate, so a code step does not reach the
tank's centre tap.

The output amplifier is a two-stage Miller amplifier with a PMOS input pair. Its feedback divider (435 and 200 kohm
of rppd) is taken from vfilt after the output filter (10 kohm and 3.2 pF, 5 MHz). A hold filter then feeds vtune
(400 kohm of rppd and 40 pF, 16 us at tt), so that the amplifier's noise near the injection corner never reaches the
varactor (doc/notes/model.md section 3.2). Its capacitor sits on vref, because the varactor's channel does, so
vref's own noise and its steps at sleep and wake move vtune with it. The varactor's gate current across the
400 kohm leaves at most 1.03 mV (code 0 at fast and 105 C). The hold filter's behaviour through standby is judged
against vref in the model bench's rdac wake deck, while benches/wake.py still judges absolute vtune and has not run
on this cell. A beta multiplier of about 0.8 uA a unit biases both amplifiers, so no current in the
cell follows vdd. en is not used: the cell stays on in standby.

The cell holds 65 MOS devices and 26 rppd and rhigh, 91 PSP and OSDI devices against 274 before, and 27 cap_cmim.

### 3.2 Range and linearity

The ends are 0.45 and 0.95 V at tt. The oscillator's live range (oscillator notes, section 3) is 0.486 to 0.968 V
at tt, 0.545 to 0.960 V at slow and 0.423 to 0.984 V at fast, with peak slopes of 622, 669 and 568 MHz/V. Those
ranges move by more than 0.1 V between corners, and a small-signal C-V check of the varactor (scratch deck, not kept)
put its steepest 0.2 V at 0.60 to 0.80 V at tt, 0.70 to 0.90 V at ss, -40 C and 0.45 to 0.65 V at ff, 105 C, 1.14 V.
A DAC whose steps were shaped to the tt curve would have its finest steps in the wrong place at the crossings, so the
transfer is kept linear over the union of the live ranges.

### 3.3 Results

The figures below come from `python3 benches/rdac_steps.py --corner C` on the schematic, with vref from the bias
cell, the tank's centre tap and both varactors on vtune. The transfer is 1024 operating points. The carry run steps
511 to 512 at 20 ns and back at 1020 ns, each code line driven through 200 ohm with 40 ps edges and a 50 ps
maximum step. Settling is to 0.5 LSB, and the peak and area are those of vtune against its final value, the worse
of the two steps. Supply sensitivity is vtune's change at fixed codes for vdd +-1 %, bias and rdac together.

| figure | tt | slow | fast |
|---|---|---|---|
| vtune at code 0 (V) | 0.9470 | 0.9466 | 0.9457 |
| vtune at code 1023 (V) | 0.4478 | 0.4474 | 0.4474 |
| mean LSB (mV) | 0.4879 | 0.4880 | 0.4871 |
| largest step (mV, code) | 0.583 (512) | 0.556 (80) | 0.619 (512) |
| smallest step (mV) | 0.457 | 0.419 | 0.468 |
| DNL, largest and smallest (LSB) | +0.19, -0.06 | +0.14, -0.14 | +0.27, -0.04 |
| INL (LSB) | 0.22 | 0.25 | 0.19 |
| reversed steps | 0 | 0 | 0 |
| supply sensitivity at codes 0, 512, 1023 (mV/V) | 8.4, 5.8, 3.6 | 22.6, 15.3, 9.6 | 5.1, 3.3, 1.9 |
| power, on in standby too (uW) | 19.3 | 19.6 | 25.9 |
| settling, 511 to 512 and back (ns) | 792 | 574 | 871 |
| carry peak (mV) | 0.89 | 1.01 | 1.43 |
| carry area (mV ns) | -227 | -265 | 203 |

Every step is positive at the three corners. The largest step lies at the major carry, where vlad's DC impedance
times the ladder's change of current adds about 0.2 LSB. The carry peak includes the one-code step itself (0.49 mV).
Times the oscillator's peak slope at each corner (622, 669 and 568 MHz/V, oscillator notes, section 3) it gives
0.55, 0.68 and 0.81 MHz, under 1 MHz at all three. Most of the area is the 7 mV dip of vlad at the step, which the
reservoir and the boost recover in about 100 ns.

### 3.4 Crossings

`make crossings-support` ran the transfer curve at the four crossings, with the figures below.

| crossing | code 0 (V) | code 1023 (V) | mean LSB (mV) | DNL (LSB) | INL (LSB) | reversed steps | supply (mV/V) | power (uW) |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 0.9420 | 0.4452 | 0.4856 | +0.15, -0.04 | 0.18 | 0 | 9.3 | 24.0 |
| fast_hot_low | 0.9519 | 0.4523 | 0.4884 | +0.14, -0.16 | 2.21 | 0 | 42.7 | 24.9 |
| ss_passive_bcs | 0.9614 | 0.4545 | 0.4955 | +0.17, -0.18 | 0.26 | 0 | 7.1 | 24.6 |
| ff_passive_wcs | 0.9366 | 0.4431 | 0.4825 | +0.30, -0.03 | 0.18 | 0 | 4.2 | 25.5 |

The transfer stays monotonic at every crossing. At fast_hot_low the first run (before the sink device of the ladder
rail was lengthened) reversed 267 steps, which section 3.7 records. The bow of 2.2 LSB there and the supply
sensitivity of 42.7 mV/V at code 0 come from vref's own 7.1 mV/V and from the rail follower, which still sits closest
to the edge of saturation at that crossing.

### 3.5 Standby and wake

`python3 benches/wake.py --corner C` runs bias, rdac, vco (band 7, DAC 512) and both quaddivs: active from a 40 ps
kick for 60 ns, standby for 10 us, then wake with a second kick 25 ns later, once the bias has restarted. Gear with
a 1 ns maximum step, held to 5 ps by source corners while the oscillator runs, is used because trap with a 1 ns
step did not converge at fast as the oscillator started. No frequency is read from this run. The hold is vtune at
wake less vtune 2 us into standby, the step is vtune at wake less its running average over the 10 ns before standby,
and the late figure is the running average over the last 10 ns, 80 to 100 ns after wake, less the same. The
results are given below.

| figure | tt | slow | fast |
|---|---|---|---|
| vtune before standby, running average (V) | 0.6924 | 0.6939 | 0.6904 |
| hold over 8 us of standby (mV) | 0.088 | -0.018 | 0.174 |
| step at wake (mV) | 4.62 | 2.34 | 5.78 |
| largest deviation in the 100 ns after wake (mV) | -11.3 | -6.5 | -18.7 |
| late average less the value before standby (mV) | -0.31 | -0.63 | 0.43 |
| centre tap at wake less before standby (mV) | -0.33 | 0.01 | 0.35 |
| differential swing before standby and at the end (V) | 2.15, 2.16 | 1.44, 1.45 | 2.68, 2.70 |

These runs were made on the bias cell before the change of section 2.6 and have not been repeated.
vtune holds to within 0.2 mV through standby at all three corners. The step at wake is not a drift: the running
oscillator moves vtune's average by 2.3 to 5.8 mV against the idle tank, and vtune carries a 13 mV peak-to-peak
ripple at twice the oscillator frequency through the varactors, which the largest deviation includes. 80 to 100 ns
after wake the average is back within 0.3 to 0.6 mV of its value before standby.

### 3.6 Carry glitch attempts

The attempts against the carry glitch are listed below, each with its figure at tt.

| attempt | change | carry glitch at tt |
|---|---|---|
| 0 | two-level string with trees (the previous cell) | 8.4 mV, 490 mV ns |
| 1 | R-2R of 1 um rppd on vref, no capacitors | 60 mV, -18 V ns; the ladder's internal delays and the charge drawn from vref |
| 2 | capacitors across every resistor, twenty times their own | 11.8 mV, -1.6 V ns; vref fell to 0.1 V at the step |
| 3 | a complementary dummy ladder to cancel the charge | vref fell to 73 mV; the dummy doubles the charge instead |
| 4 | ladder rail vlad with its own buffer and reservoir, capacitors less the nodes' own | 0.75 to 1.0 mV, 61 to 206 mV ns; the rail then rang at fast |
| 5 | damped rail (0.6 pF dominant pole), class-AB boost | 0.89 mV, -227 mV ns (final) |

### 3.7 Failures and fixes

The other failures met and their fixes are listed below.

| failure | cause | fix |
|---|---|---|
| DNL of +7 and -6 LSB with a fine R-2R between string nodes | the ladder's code-dependent current through the string's 17 kohm | single ladder between two stiff rails |
| DNL of +-2 LSB in the low bits of a current-mode ladder | the amplifier's offset of 1.7 mV between the summing node and the dump node, against 30 uV allowed at a 0.3 V reference | voltage-mode ladder |
| +-0.6 LSB in the low bits | vref's 184 ohm at DC times the ladder's code-dependent current | flipped-follower outputs: 12 to 22 ohm |
| 267 steps reversed at ff, 1.14 V, 105 C | the rail follower ran in triode with 80 mV across it, so vlad's DC impedance rose to 75 ohm | longer sink device, 22 ohm |
| vtune moved 48 mV/V at slow | the amplifiers' bias came from a resistor to vdd, so every systematic offset followed vdd | beta-multiplier bias |
| the output amplifier rang at fast | the output filter's pole inside a 1 MHz loop | 0.6 pF Miller capacitor kept |

### 3.8 Open items

The peak LSB in frequency is the LSB in volts times the oscillator's slope: 0.488 mV times 622, 669 and 568 MHz/V
gives 0.30, 0.33 and 0.28 MHz in band 7 at tt, slow and fast, and more in the higher bands. Ten bits over the
0.5 V that all corners' live ranges need cannot reach 0.3 MHz in every band, so the row stays open for the
oscillator bench to measure with this cell.

Settling of a one-code step now takes 0.57 to 0.87 us, against 158 ns in the previous cell, because the reservoir's
dip at a major carry recovers through the amplifier's 1 MHz loop. The FTL moves the DAC at most once in 16 reference
cycles and has a bandwidth near 20 kHz, so this adds a small lag and no error.

vtune's supply sensitivity reaches 22.6 mV/V at code 0 at slow, because vtune is 3.2 times vref and vref moves
4.4 mV/V there. The varactor sees vtune less the centre tap, which moves with vref, so the oscillator's pushing
is smaller than vtune's figure alone. The oscillator bench prints it.

The monotonic transfer depends on the legs' matching in silicon. A 200 kohm leg of 0.5 um rppd is about 194 um2.
If the kit's rppd mismatch of 1.5 % scales with the square root of area in um2, a leg is matched to about 0.1 %, or
about 0.4 LSB (sigma) at the major carry. No mismatch run was made.

## 4 Standby power

benches/standby.sp holds the ilcm top with its four 60 fF lane loads, en held low through 1 kohm, codes at mid
values through 1 kohm, and the reference through 50 ohm with 40 ps edges. The reference is held for 40 ns, which
gives the static figure, and then runs, which gives power_uw over four of its cycles. signoff runs it as bench
standby. The figures below come from `signoff sim signoff/ilcm.toml standby --corner tt` (schematic).

| figure | value at tt |
|---|---|
| power with the reference held, power_static_uw (uW) | 59.2 |
| power with the reference running, power_uw (uW) | 294.2 |
| vtune (V) | 0.698 |
| vref (V) | 0.301 |

Of the static 59.2 uW, about 30 uW are the bias (bandgap, vref buffer and XNcr) and 19 uW the rdac, both of which stay on
so that vref, the tank's DC and vtune are kept. The 235 uW that the running reference adds are drawn by the blocks
that it clocks through standby (dtc, pulsegen and bbpd have no enable), so the stretch row of 50 uW needs the
reference gated at their inputs in standby. The tank's centre-tap divider of 144 uW is gone, since the centre tap
now hangs from vref.

## 5 Wiring in the parents

The rdac and the tank both take vref from the bias cell: the frontend passes vref to the vco and out, and the ilcm
top passes it to the rdac. The six cml2cmos terminations now draw 5 uA, which they only sink into their diodes.

## 6 Runs

Every figure above comes from the runs below, on the schematic, one ngspice thread each.

| command | corners | figures |
|---|---|---|
| `python3 tables/make_tables.py` | tt, slow, fast | tables/*.csv |
| `python3 benches/bias_restart.py --corner C` | tt, slow, fast | sections 2.2 and 2.6 |
| `make crossings-support` | slow_cold, fast_hot_low, ss_passive_bcs, ff_passive_wcs | sections 2.3 and 3.4 |
| `python3 benches/rdac_steps.py --corner C` | tt, slow, fast | section 3.3 |
| `python3 benches/wake.py --corner C` | tt, slow, fast | section 3.5 |
| `signoff sim signoff/ilcm.toml standby --corner tt` | tt | section 4 |
| `MODEL_WORKERS=2 signoff sim signoff/ilcm.toml model --corner C` | tt, slow, fast | section 2.7 |
| `OSC_WORKERS=2 signoff sim signoff/ilcm.toml osc --corner tt` | tt | section 2.7 |
