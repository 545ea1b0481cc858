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
     - benches/r1_modes.sp at tt, one nominal sample (make r1): common-mode to differential amplitude 0.96 % at 300 ns, tank phase 179.45°. The three mismatch samples are not yet run.
   * - R2
     - A detector threshold that hunts by a 2 to 5 ps DTC step hides any frequency error that moves the edge by less
       than one step, so the FTL stalls up to 2.5 MHz off.
     - blocker
     - Fine DTC step of 1 ps or less at every corner, and the skip cycle chosen by an LFSR.
     - benches/r2_dtc_step.py at tt (make r2): largest fine step 0.932 ps, range 749.9 ps. Not yet run at slow, where an earlier sizing gave 1.35 ps, so the finding stays open in signoff/pending.
   * - R3
     - A transistor loop that waits for the FTL to settle takes hours a corner.
     - blocker
     - The loop run is 40 reference cycles from near lock with a 2 MHz preset offset, and FTL settling belongs to
       the model.
     - The loop bench at tt prints the CPU time and step count of every run: 2916 s and 96466 steps for the 40-cycle transistor run at tt, and 19 min for the block runs before it. This misses the 15-minute aim, and the finding stays open in signoff/pending.
   * - R4
     - An 8-bit rail-to-rail DAC on a MOS varactor leaves LSBs of 1.5 to 2.3 MHz.
     - major
     - A 10-bit two-level string whose ends sit on the varactor's live range.
     - Not yet run as a frequency step. The rdac's ends now sit on the varactor's live range (0.053 to 0.503 V at tt, operating points), and the oscillator bench (osc) will print the largest LSB of every band.
   * - R5
     - Temperature drift after calibration runs the FTL off its DAC, and a coil without a temperature coefficient
       hides it.
     - major
     - The coil's series R carries 0.39 %/°C and the varactor span is sized from the measured drift.
     - Not yet run. The oscillator bench (osc) measures the drift, and a cocotb long run on the model ramps
       −40 to 105 °C.
   * - R6
     - Bands that reach 4.45 GHz at tt reach only 4.094 GHz at slow.
     - major
     - Bands cover 3.55 to 4.50 GHz at tt in steps of 1.4 % or less.
     - benches/vco_tune.py at tt (make vco-tune): 3.52 to 4.54 GHz over the bands, steps of 1.29 to 1.33 %. Not yet run at slow, so the finding stays open until the osc bench.
   * - R7
     - Wide injection pulses weaken and then invert the correction at slow, where they widen to 148 to 165 ps.
     - major
     - Widths of 35 to 70 ps at tt and at most 0.4 T at slow, and the pair sized for ±10 MHz.
     - benches/r7_injector.py at tt (make r7): the lock range is one-sided, −0.13 to +4.27 MHz at wcode 1 and −0.02 to +5.31 MHz at wcode 2, against ±10 MHz, and the widths are 67 to 81 ps at tt (benches/pulsegen_width.sp) against 35 to 70 ps. Open in signoff/pending.
   * - R8
     - A DTC code that changes while the edge is still inside the DTC gives a double edge or an in-between delay.
     - major
     - The code is registered on ref's falling edge, and the coarse select is glitch-free.
     - benches/r8_dtc_update.py at tt (make r8): one refd edge, within 0.545 ps of the old or new delay, and the new code exact on the next edge. Not yet run at slow and fast.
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
     - Not yet run. The slip rule is in the logic and its testbench (tb/ctrl_tb.sv). The model bench will place
       the edge near each end.
   * - R11
     - A stopped reference freezes the logic with lock set.
     - major
     - A watchdog clocked by cnt clears lock, and loss of lock returns to ALIGN.
     - Not yet run. The watchdog comes with the sequencer and its cocotb bench.
   * - R12
     - The jitter budget's reference and FTL lines were about half their true size.
     - minor
     - A stated 500 MHz reference input bandwidth, and the model prints each jitter line.
     - Not yet run. The model bench prints the lines.

2 Cases of the second review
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
     - not built yet
     - The sequencer must rerun BAND and FINE with injection off when lock is not reached within a set time after
       WAKE or loss of lock. Listed in signoff/pending under the sequencer.
   * - C2
     - An oscillator near 32.5 × f_ref can balance the align and FTL decisions and have lock declared.
     - not built yet
     - Lock detection must require a 4096-cycle cnt count within ±1 of 1024, repeated in TRACK, with a miss taken
       as loss of lock. Listed under the sequencer.
   * - C3
     - A band hop in TRACK slews the bank switch and vtune at different rates and throws the oscillator out of lock.
     - not built yet
     - TRACK has no band hop in this design. The varactor and DAC range must hold the whole temperature drift from
       any post-search start, to be shown by the osc bench and the model's temperature ramp.
   * - C4
     - At the DTC's upper end one slip moves div 500 ps later, the wrong way.
     - fixed
     - ilcm_ctrl swallows 15 cycles at the upper end (500 ps earlier modulo 8 ns) and one at the lower end, and
       ignores decisions until the last swallow has acted. Covered by tb/ctrl_tb.sv (make rtl-test).
   * - C5
     - After a long standby the isolated bias capacitors leak, and restart through the noise filter misses the
       200 ns relock.
     - still open
     - The bias cell must precharge its filter at WAKE, and restart must be measured from both leakage extremes.
       Listed in signoff/pending under the model's relock row.
   * - C6
     - A stuck or offset FTL decision passes the ftl_sign row when the run presets only +2 MHz.
     - still open
     - The loop run must run at +2 and −2 MHz and require opposite decisions, and the spur bench must include any
       measured decision offset. Listed in signoff/pending.
