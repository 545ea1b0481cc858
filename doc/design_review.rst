..
   ----------------------------------------------------------------------------
   design_review.rst  Review findings and the runs that cover them
   ----------------------------------------------------------------------------

=====================
ilcm design review
=====================

1 Findings
==========

The plan was reviewed before any design work by reading and hand calculation. Each finding below is a failing case
that the review worked through, with the fix now in the design and the run that covers it. A run named here was
made on the schematic at the typical corner unless the row says otherwise. "Not yet run" names the part that will run
it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With uncoupled coil halves and independent Gm tails, the common mode has the same loop gain as the
       differential mode, and a symmetric start excites only the common mode.
     - blocker
     - The Gm-cells share their tail sources with no capacitor on the shared nodes, and the coil halves couple
       (K = 0.6).
     - benches/r1_modes.sp at tt, nominal sample (make r1): common-mode to differential amplitude 0.96 % at 300 ns,
       tank phase 179.45°. Three fixed-seed mismatch samples at tt (make r1-mismatch): at most 1.85 % and within
       0.25° of 180°.
   * - R2
     - A detector threshold that hunts by a 2 to 5 ps DTC step hides any frequency error that moves the edge by less
       than one step, so the FTL stalls up to 2.5 MHz off.
     - blocker
     - Fine DTC step of 1 ps or less at every corner, and the skip cycle chosen by an LFSR.
     - The dtc bench (benches/r2_dtc_step.py) at tt, slow and fast: largest fine step 0.875, 0.897 and 0.811 ps,
       range 818, 874 and 748 ps, every step positive. At the four crossings of the ranges the largest step is
       0.941 ps (ff_passive_wcs).
   * - R3
     - A transistor loop that waits for the FTL to settle takes hours a corner.
     - blocker
     - The loop run is 40 reference cycles from near lock with a 2 MHz preset offset, and FTL settling belongs to
       the model.
     - The loop bench prints the CPU time and step count of every run. The two-run form of R15 replaced the
       40-cycle transistor run in the bench, and that run stays as make loop-long (doc/notes/loop.md).
   * - R4
     - An 8-bit rail-to-rail DAC on a MOS varactor leaves LSBs of 1.5 to 2.3 MHz.
     - major
     - A 10-bit two-level string whose ends sit on the varactor's live range.
     - benches/vco_tune.py --mode lsb at tt, slow and fast: largest DAC step 0.325, 0.383 and 0.314 MHz against
       about 0.3 MHz, from the rdac's largest carry step (0.585 mV at tt) and the steepest band. Open in
       signoff/pending (doc/notes/vco.md).
   * - R5
     - Temperature drift after calibration runs the FTL off its DAC, and a coil without a temperature coefficient
       hides it.
     - major
     - The coil's series R carries 0.39 %/°C and the varactor span is sized from the measured drift.
     - The osc bench at tt, slow and fast: span 4.02, 4.86 and 3.52 % against a need of 3.37, 2.27 and 2.44 %
       (band step plus twice the drift). The logic bench ramps −40 to 105 °C at slow and fast
       (temperature_ramp_slow, temperature_ramp_fast).
   * - R6
     - Bands that reach 4.45 GHz at tt reach only 4.094 GHz at slow.
     - major
     - Bands cover 3.55 to 4.50 GHz at tt in steps of 1.4 % or less.
     - The osc bench at tt, slow and fast: cover 3.545 to 4.512, 3.349 to 4.390 and 3.690 to 4.583 GHz, band
       steps of 1.34, 1.48 and 1.19 %.
   * - R7
     - Wide injection pulses weaken and then invert the correction at slow, where they widen to 148 to 165 ps.
     - major
     - Widths of 35 to 70 ps at tt and at most 0.4 T at slow, and the pair sized for ±10 MHz.
     - benches/r7_injector.py at tt (make r7): the lock range is one-sided, −0.13 to +4.27 MHz at wcode 1 and −0.02 to +5.31 MHz at wcode 2, against ±10 MHz, and the widths are 67 to 81 ps at tt (benches/pulsegen_width.sp) against 35 to 70 ps. Open in signoff/pending.
   * - R8
     - A DTC code that changes while the edge is still inside the DTC gives a double edge or an in-between delay.
     - major
     - The code is registered on ref's falling edge, and the coarse select is glitch-free.
     - benches/r8_dtc_update.py at tt, slow and fast: one refd edge in the changed cycle at the old or the new
       delay, and the next cycle within 0.14 ps of the new delay.
   * - R9
     - After a reset with div low, ALIGN can stop on div's falling edge and invert both loops.
     - major
     - ALIGN stops only on a low-to-high change of the sampled div, and tspc16's reset state is stated and
       measured.
     - benches/r9_tspc_reset.sp at tt, slow and fast (make r9): div stays low in reset, the first ck rising edge after release launches div, and one slip swallows exactly one ck cycle. The ALIGN rule itself comes with the sequencer.
   * - R10
     - A DTC pinned at an end balances the FTL on a wrong threshold while lock is shown.
     - major
     - DTC range of 650 ps or more at fast, slips before an end, and lock requires the DTC clear of its ends.
     - The slip rule is in the logic and its testbench (make rtl-test). The logic bench's case dtc_ends places
       the edge 0, 10 and 25 ps inside each DTC end on the fast set.
   * - R11
     - A stopped reference freezes the logic with lock set.
     - major
     - A watchdog clocked by cnt clears lock, and loss of lock returns to ALIGN.
     - The logic bench's case reference_loss: 2 µs without reference edges clears lock within 40 cycles, and
       ALIGN reruns when it returns.
   * - R12
     - The jitter budget's reference and FTL lines were about half their true size.
     - minor
     - A stated 500 MHz reference input bandwidth, and the model prints each jitter line.
     - The model bench prints each jitter line with rj_ps (doc/notes/model.md).

2 Findings of the first loop's review
=====================================

The first closed loop on transistors was reviewed once it ran at tt. Its findings are entered below in the same
form. Every run named here is on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R13
     - The FTL's null sits at the low edge of a one-sided lock range, so the loop slips and β falls toward 0.02.
     - blocker
     - Injection two-sided about Δf = 0, with β ≥ 0.3 and a lock range of at least ±10 MHz at every corner and
       width code in use. The reset width code is 0, the only code that locks at zero offset at every corner.
     - The inject bench (signoff sim, width code 0) at tt, slow and fast: −7.47 to +10.69 MHz (β 1.01),
       −0.62 to +11.38 MHz (0.21) and −8.51 to +15.26 MHz (0.65), with the FTL's null at 0.16, 0.05 and 0.24 of
       the range. Not met, and open in signoff/pending after six recorded attempts (doc/notes/injection.md 7.1).
       The settling runs near the null (make loop-null) held 0.10 ps at +0.06 and −0.47 MHz at tt on earlier
       cells.
   * - R14
     - The tank's DC at vdd/2 starves the NMOS injection switch and the DC-coupled quaddiv, and the core does not
       start at slow.
     - blocker
     - The tank's DC is vref (0.30 V) from the bias block, which leaves the switch about 0.35 V of overdrive at
       slow. Both quaddivs are AC-coupled with their own input bias. The core was resized for a start-up margin
       of 2 at slow.
     - The osc bench at tt, slow and fast: start-up margin 7.21, 2.27 and 18.5, A-cell lag 37.0, 39.4 and
       34.4°. The failing case (ss, 1.14 V, −40 °C, band 8, vtune 0.948 V) starts in a free run of the final
       cells. div_chain divides 3.9 to 4.1 GHz at every corner and crossing (doc/notes/divider.md 4.2).
   * - R15
     - The transistor loop bench takes 33 to 47 minutes a corner, over the 30 allowed.
     - blocker
     - The two-run form: settling runs with a phase-domain tank and dividers, and a ten-cycle transistor run
       started in lock, with the block runs on parallel workers.
     - The loop bench in the two-run form, by hand on three workers (signoff sim) with other runs loading the
       machine: 22 min 46 s, 14 min 34 s and 23 min 13 s of wall at tt, slow and fast, with every run's CPU time
       and steps printed. In an earlier CI run, where signoff ran it beside the model and spur benches, it timed
       out at 30 minutes at all three corners. On the merged cells alone at tt it took 26 min 24 s. With one tuning
       run in place of six and two workers it timed out again at every corner in the second CI run (5156 s in all),
       where 13 ngspice runs shared 8 cores and the transistor run ran 2.6 times slower than on an idle core. That
       run's cost is set by the adc_bridge of the logic's inputs, which holds ngspice's step near 1.9 ps
       (doc/notes/loop.md section 3). By hand with only the slow run beside it, the final bench took 28 min 48 s at
       tt and 20 min 38 s at slow (doc/notes/loop.md 4.0). Not met, and open in signoff/pending. make loop-long keeps the 40-cycle
       transistor run (0.88 ps, 2275 s of CPU at tt on earlier cells).
   * - R16
     - The varactor's bias follows vdd, about −230 MHz/V of supply pushing.
     - major
     - The centre tap and the rdac hang from vref, the bias block's one supply-independent reference.
     - The osc bench prints 243, 403 and 191 MHz/V at tt, slow and fast, against 20 MHz/V. Split by supply at
       tt, the A-cells give 128, the Gm side 63, the quaddivs 41, the tank 11 and the bias −19 MHz/V
       (doc/notes/vco.md section 6.4). Not met, and open in signoff/pending after fifteen recorded attempts, none
       of which stays in regulation at slow. The settling run with a supply step is not yet run.
   * - R17
     - Standby lets vtune drift to a rail, and wake cannot relock in 200 ns.
     - major
     - The rdac stays on through standby on vref. gblc's enable holds its inner nodes near their running levels,
       and the rdac's ladder rail has its own buffer against the major carry.
     - benches/wake.py at tt, slow and fast: vtune holds within 0.18 mV over 8 µs of standby. gblc's enable
       still moves the tank's common mode by 62.4 mV for 57 ns at tt (vco_tune --mode enable), and the model's
       relock at tt misses 200 ns on the frequency transient after wake (open in signoff/pending). The rdac's
       major carry leaves 0.89 mV and −227 mV ns at tt; a carry stepped in lock is not yet run.
   * - R18
     - The loop bench takes only gblc from signoff's netlist and fills the other leaves from cells/.
     - major
     - The loop and model benches list all eleven leaves. The script fails under signoff when a leaf is missing
       from $SIGNOFF_NETLIST and prints where each leaf came from. The front end is the parent cells/frontend.sp.
     - An earlier CI run: the logs of the loop, model and spur benches list every leaf as taken from
       $SIGNOFF_NETLIST, and the script stops with the missing leaf's name when one is absent (tests of
       benches/spice.py).
   * - R19
     - Trap at 50 steps a cycle runs a 4 GHz tank 5 MHz slow, by an amount that follows the local step.
     - major
     - Every run that sets a code or measures a frequency, β or a lock edge uses the loop run's 5 ps maximum step.
     - The injector bench at tt with 5 ps and 2.5 ps maximum steps (make r19-inject): f_free moves by +2.45 MHz,
       the lock edges by −0.01 and −0.07 MHz, β by −0.015 (doc/notes/injection.md).

3 Cases of the second review
============================

A second reading of the plan raised the cases below. Each is entered with its state in this design.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 48

   * - case
     - failing case
     - state
     - handling
   * - C1
     - After standby or a reference loss with a temperature change, the oscillator can sit outside the lock range,
       and loss of lock returns only to ALIGN, so the loop never searches again.
     - fixed
     - The sequencer reruns BAND and FINE with injection off when lock is not reached within the relock time after
       WAKE or loss of lock. Covered by the logic bench's case relock_recalibrates.
   * - C2
     - An oscillator near 32.5 × f_ref can balance the align and FTL decisions and have lock declared.
     - fixed
     - Lock detection requires a 4096-cycle cnt count within ±1 of 1024, repeated in TRACK, with a miss taken as
       loss of lock. Covered by the logic bench's case half_rate.
   * - C3
     - A band hop in TRACK slews the bank switch and vtune at different rates and throws the oscillator out of lock.
     - fixed
     - TRACK never hops. An FTL code at a DAC end is a loss of lock that recalibrates, and FINE moves to the
       neighbouring band when its result lies within 64 codes of a DAC end. The osc bench shows the varactor's span
       holding the band step plus twice the drift at every corner. Covered by the logic bench's ramps from −40 to
       105 °C at slow and fast (temperature_ramp_slow, temperature_ramp_fast), which fail on any band change in
       TRACK, and by its case dac_end_recalibrates.
   * - C4
     - At the DTC's upper end one slip moves div 500 ps later, the wrong way.
     - fixed
     - ilcm_ctrl swallows 15 cycles at the upper end (500 ps earlier modulo 8 ns) and one at the lower end, and
       ignores decisions until the last swallow has acted. Covered by tb/ctrl_tb.sv (make rtl-test).
   * - C5
     - After a long standby the isolated bias capacitors leak, and restart through the noise filter misses the
       200 ns relock.
     - fixed
     - The bias cell holds no filter capacitor, so no node is left floating in standby, and vref stays on. Restart
       takes 9 to 21 ns over the corners and crossings (benches/bias_restart.py, doc/notes/support.md).
   * - C6
     - A stuck or offset FTL decision passes the ftl_sign row when the run presets only +2 MHz.
     - fixed at tt and fast
     - The loop bench's settling runs are preset to +2 and −2 MHz, and ftl_sign requires both to cancel their
       preset. At slow the −2 MHz run's first decision followed a misplaced DTC threshold (ftl_sign 0, open in
       signoff/pending). The spur bench takes the residual from the DAC and DTC steps.

4 Findings of the third review
==============================

The loop at three corners was reviewed by reading its cells, benches and notes and a clean CI run, with short block
runs to settle each point. Its findings are entered below in the same form. Every run named here is on the schematic,
and "this CI run" is the clean-clone CI run of 2026-12-23 on commit e27d138, on the schematic, whose figures stand
in parentheses in doc/datasheet.md section 5.1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R20
     - d_cosim doubles the transistor run's steps, and the loop bench times out in CI at tt and fast.
     - blocker
     - The transistor run holds the logic's lines on kit tie cells and has no XSPICE part, because over its ten
       cycles the logic moves only the DTC. The settling runs keep the logic in d_cosim. CI runs five benches at
       once on eight cores, so that the loop and model benches' two ngspice workers each have a core, and every
       bench prints its wall and CPU time (bench_wall_s, bench_cpu_s).
     - The transistor deck's first 44 ns at tt: 29 189 steps and 519 s of CPU with d_cosim, 13 983 steps and 192 s
       on tie cells. The whole transistor run at tt: 43 782 steps against 85 456 before (signoff sim by hand,
       doc/notes/loop.md section 4.0). The loop bench at three corners in this CI run (doc/notes/loop.md section 4.2).
   * - R21
     - The gblc current's falling share disturbs vref at wake, so the oscillator drifts for hundreds of ns.
     - blocker
     - XNcf's gate takes its own diode-connected replica (XNcr, a quarter of the vref follower at its density)
       with no RC filter, so only the follower's gate loads bfg. In standby XNcf's drain and foot are opened and a
       weak switch holds cfs at vref. bias_restart judges against the value 2 µs after wake, and the model's wake
       deck holds the transistor rdac.
     - bias_restart.py by hand: vref −0.112, −0.103 and −0.112 mV and gblc's current −0.020, −0.015 and −0.023 %
       50 ns after wake at tt, slow and fast (−5.77 mV and −2.58 % at tt before). The model bench by hand on the
       merged cells: relock 144 ns at tt. This CI run's model bench: relock 144.0, 455.8 and 107.2 ns at tt, slow
       and fast, the slow figure set by 424 ns of injection settling after a wake transient of 8.9 MHz that still
       decays in 110 ns (open, signoff/pending). Probed copies of that wake deck at slow show no node with a
       110 ns tail: the fit reads a 4.47 MHz gap between the bench's steady run, whose vtune is held from a source,
       and the wake deck on the rdac, and refitted about the wake deck's own frequency the same errors give
       159.8 ns (doc/notes/support.md section 2.7). The bench fits about the wake deck's own settled
       frequency since (R30).
   * - R22
     - The injection pulse is a runt at slow: the switch conducts for 2.6 ps there and β falls to 0.2.
     - blocker
     - The pulse's width is set by a replica of the injection switch (XN4 at the switch's length) through one
       NAND stage, and the pair is 14 µm. The flat top at the rail lost lock at zero offset at slow, so the pulse
       peaks at 0.87 vdd. The inject bench prints the switch's conductance integral and β at the FTL's lock point.
     - Inject bench by hand: 0.301, 0.244 and 0.367 S·ps at tt, slow and fast (0.36, 0.14 and 0.72 before), β at
       the FTL's lock point 0.46, 0.28 and 0.45. Open: β 0.28 at slow and a lock range short of ±10 MHz at every
       corner (ten recorded attempts, doc/notes/injection.md).
   * - R23
     - Quadrature error comes from a single-ended lane buffer at minimum length, and the quad bench's weak drive hides
       a duty miss.
     - blocker
     - The quad bench drives each tank at the oscillator's own amplitude (the osc bench's amplitude_v, 1.28 V at tt,
       0.87 V at slow and 1.54 V at fast) through 1 kΩ into the coil and tank capacitance, and the restoring inverter
       of cml2cmos is AC-coupled and held at its own trip point. Open: the three 0.13 µm PMOS of each lane buffer
       still set about 1 ps each, and the quaddiv alone gives 2.14° over the same 30 samples.
     - The quad bench with 30 samples at tt in this CI run: 6.35° at 3σ against 2.5° (7.25° in a hand run with
       signoff sim). Five recorded attempts and nine buffer sizing trials in doc/notes/divider.md section 5.
       Attempts 6 and 7, a buffer whose differential first stage uses both inputs, gave 4.87° and 4.34° with
       signoff sim by hand and are not in the cells (the loop, model and spur benches have not run on them).
   * - R24
     - A band hop in TRACK throws the oscillator out of lock, and the model cannot see it.
     - major
     - TRACK hops no band (case C3). The model's band time constant comes from a band-switch run on the tank
       (benches/band_switch.py: 0.32, 0.60 and 0.19 ns at tt, slow and fast).
     - The logic bench's ramps at slow (12 704 cycles, band 4 throughout) and fast (161 540 cycles, band 10
       throughout) with no hop and no loss of lock (signoff sim by hand, doc/notes/logic.md), and the logic bench in
       this CI run.
   * - R25
     - Duty misses 50 ± 2 % at slow and −40 °C, and the lane buffers stop at 4.6 GHz there, unlisted.
     - major
     - Both quaddivs take 70 µA (50 before), which gives 367 mV of swing at ss, 1.14 V and −40 °C. The slow and cold
       duty is a row of the project's own (duty_low_cold, duty_high_cold).
     - The quad bench at slow and −40 °C in this CI run: duty 48.74 to 48.76 %, both cold rows met. A hand copy of the quad bench divides 4.6 GHz there (duty 49.23 to 49.25 %). div_chain finds no operating
       point at ss, 1.14 V and −40 °C (listed in signoff/pending).
   * - R26
     - The oscillator's jitter line is vtune's noise through the tuning slope, 37 dB above the core's own.
     - blocker
     - The rdac's amplifier feeds vtune through a hold filter (400 kΩ of rppd and 40 pF to vref, 16 µs at tt),
       whose capacitor sits on vref because the varactor's channel does. The FTL comes within one DAC step of its
       rest in 24 to 92 µs behind it and stays there (benches/ftl_filter_check.py). The model prints the
       free-running phase noise at 100 kHz, 1 MHz and 10 MHz with each source's share, and its noise path is tested
       on an ideal RLC tank (tests/test_phase_noise.py).
     - Model bench by hand: rj_ps 0.279, 0.362 and 0.292 ps at tt, slow and fast (1.124, 3.810 and 0.767 before),
       and 0.226, 0.314 and 0.248 ps in this CI run on the merged cells. doc/phase_noise.png (make phase-noise).
       Open: calibration's settle waits are shorter than vtune's time constant (listed in signoff/pending).
   * - R27
     - Two faults run long benches for nothing, and four pending entries no longer say what is true.
     - minor
     - A carrier that is not the largest line near its frequency is returned as a spur above 0 dBc, and a spur of
       0 dBc or more is printed even when the clock fails its lock checks. The wide-pulse fault is judged by a
       width row of its own on the inject bench at tt. The pending list is brought up to date from this CI run.
     - tests/test_spur.py. The wide-pulse fault by hand on the spur bench at tt gave +43.84 dBc. This CI run's
       faults and pending list.

5 Findings of the drawn quadrature divider
==========================================

The quaddiv was drawn (layout/quaddiv.py, doc/notes/layout.md) and its extracted netlist put into every bench of
signoff/ilcm.toml. The cases met on the way are entered below in the same form. "By hand" names `signoff sim` or
`signoff run` on the working tree.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R28
     - An I bus line beside a Q bus line couples each phase's edges into the other a quarter period away.
     - major
     - Each bus line has its complement on one side and a vdd shield on the other (shield, ip, in, shield, qp, qn,
       shield), so every line carries the same load and sees the other phase only across a shield.
     - The quad bench by hand at tt with no mismatch: 1.49° of spacing error with 5.2 fF between in and qp, 0.198°
       with the shields, against 0.007° on the schematic. signoff/quaddiv.toml by hand: DRC clean, LVS matched,
       fmax_ghz 6.16, 5.16 and 6.69 at tt, slow and fast, SIGNOFF PASS.
   * - R29
     - The extracted quaddiv has one device for each finger, and the loop bench's CPU rose by two thirds, which
       left too little of its 30 minutes at the slower corners and of CI's 120.
     - major
     - The tails, which carry DC, and the clock pairs have half as many fingers, each twice as long (81 devices
       against 113). The narrow-switch fault, which reran the model bench at three corners one after another, is
       aimed at the inject bench's new row inject_beta_tt.
     - The loop bench by hand at tt: 2747 CPU seconds on the first drawing, 2190 on the final one, 1648 on the
       schematic in CI. The inject bench by hand at tt under the narrow-switch patch: w0_ftl_beta 0.079.
   * - R30
     - The schematic fault on the qp load no longer reaches what the benches simulate, and the relock row read a
       bench artefact as a slow wake transient.
     - major
     - The load fault patches the layout script (quaddiv_short_load, rebuilt by make layout), and a second layout
       fault drops a bus via for LVS to find (quaddiv_missing_via). The wake transient is fitted about the wake
       deck's own last four pulses rather than a tuning run that holds vtune from a source (doc/notes/model.md
       section 4).
     - The quad bench by hand on a patched copy: 8.45° at tt. LVS by hand on the missing-via copy: a load
       resistor's end on no port. The saved wake decks of the CI run refitted: relock 160.0, 135.8 and 123.2 ns at
       tt, slow and fast, and the model bench by hand at tt on the extracted quaddiv: 135.2 ns.
   * - R31
     - The clean-clone CI run on commit 957596d stopped the model and loop benches at slow in the injector sweep
       (landing gap 52° against 45°) and the quad bench at fast and at the cold crossing on its amplitude check,
       and the inject bench stopped under the wide-pulse fault before its width figure counted.
     - blocker
     - The sweep has 18 pulses and its reader drops a repeated wrdata time. The quad bench's drive ratios are
       refitted on the extracted divider. A sweep that leaves a landing gap prints its figures as nan, which fails
       every row on them, and keeps the pulse's own figures.
     - The clean-clone CI run on commit 2a24691 (doc/datasheet.md section 5): model bench rj_ps 0.230, 0.267 and
       0.228 ps and relock_ns 135.2, 63.1 and 112.7 ns at tt, slow and fast; loop bench at slow lock 0.761 ps,
       model_agree 12.2 %, transistor_preroll_change_ps 0.14, 0.93 and 0.35 ps; quad bench tank peaks 1281, 871 and
       1544 mV; every planted fault caught, the wide-pulse fault at 206.6 ps and the short load at 4.95° to 9.83°.
