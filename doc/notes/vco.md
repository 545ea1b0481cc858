# Oscillator design notes (vco)

## 1 Design

The parent vco holds four cells: the gain-boosted core gblc, the tank (band bank, varactor pair and centre-tap
bias), the coil model and the injection pair injpair. The two quaddiv copies are not part of vco, but every bench
below places both of them on the tank with their outputs loaded.

### 1.1 Tank DC and varactor

The tank's DC comes from the bias block's reference vref (0.30 V nominal), not from vdd. The centre tap hangs from
vref through 0.5 kohm of rppd and is held by 10 pF of cap_cmim. The centre tap draws no DC current, so the 120 uA
divider of the first design and its 144 uW of standby power are gone. With the tank at 0.30 V, the NMOS injection
switch keeps at least 0.3 V of overdrive at slow.

The varactor pair is sg13_lv_nmos with rfmode = 1 (W 50 um, L 0.25 um, 25 fingers), with its gate on vtune and its
source and drain on the tank node. A higher vtune therefore gives more capacitance and a lower frequency.

### 1.2 Core

Each half follows "A 167 uW 915 MHz Gain-Boosted LC VCO", section II.A (Fig. 5). The tank node drives the A-cell
through Cc (0.6 pF). The A-cell is an inverter (32 um NMOS, 48 um PMOS) self-biased by a 10 kohm R_F. Its output
drives the Gm-cell gates through coupling capacitors, and the Gm-cell output (gmo) is coupled to the tank through C2
(0.4 pF). A 0.9 kohm rppd between the two A-cell outputs sets the A-cell's corner frequency.

The two Gm-cells share one PMOS tail (1.43 mA) and one NMOS tail (1.08 mA), and no capacitor sits on either shared
source node. xm5, an NMOS beside the NMOS tail with its gate on the Gm output common mode (vcm), takes the
difference between the tails (section II.B of the paper). Because xm5 is referred to vss, the Gm output common mode
sits near 0.48 V at every corner, so that M3 and M4 each keep about 0.3 V. The PMOS Gm gates take their DC from the
shared NMOS source, which puts the PMOS tail about 0.3 V below vdd.

en = 0 pulls the PMOS mirror gate to vdd, vcm to vss and opens the A-cells' footer, so the core draws only leakage.

## 2 Ports

The vco pins are listed below in order.

| pin | direction | function |
|---|---|---|
| tank_p, tank_n | inout | tank, DC at vref, to both quaddiv clock inputs |
| band0 .. band14 | in | thermometer code, a 1 switches a unit in (lower frequency) |
| vtune | in | varactor gate from rdac, a higher vtune gives a lower frequency |
| vref | in | tank DC reference from bias, 0.30 V |
| inj | in | injection pulse from pulsegen |
| ibias | in | 50 uA sourced by bias into the core's diode |
| en | in | 1 active, 0 standby |
| vdd, vss | supply | 1.2 V, ground |

## 3 vtune live range

The table below gives the varactor's live range in the running oscillator. Each corner ran
`python3 benches/vco_tune.py --corner CORNER --mode live` on the schematic: band 7, vtune from 0.30 to 1.20 V in
0.05 V steps, 16 ns from a 0.2 V differential kick with the last 8 ns measured, and a 5 ps maximum step. The ends
are where the frequency has moved 10 % and 90 % of its whole swing between 0.30 and 1.20 V. The slope is negative,
since a higher vtune gives a lower frequency. vref came from a bench source of 0.30 V through 1 kohm of rppd, and
vtune from a bench source through the rdac's output network (10 kohm and 1 pF), until the bias and rdac outputs land.

| corner | low end (V) | high end (V) | mean slope (MHz/V) | peak slope (MHz/V) | swing, 0.30 to 1.20 V | amplitude (V) |
|---|---|---|---|---|---|---|
| tt | 0.486 | 0.968 | -511 | -622 at 0.725 V | 308 MHz (7.9 %) | 0.47 to 0.55 |
| slow | 0.545 | 0.960 | -478 | -669 at 0.725 V | 248 MHz (6.7 %) | 0.28 to 0.32 |
| fast | 0.423 | 0.984 | -489 | -568 at 0.775 V | 342 MHz (8.4 %) | 0.64 to 0.79 |

The high end lies 0.01 to 0.03 V above 0.95 V. An rdac whose top is 0.95 V falls short of the 90 % point by 1.4 %
of the swing at tt, 0.6 % at slow and 3.6 % at fast, so the varactor was left as it is. A longer varactor would move the range down by
about 0.06 V (the threshold at L = 0.5 um is 0.29 V against 0.35 V at 0.26 um), but it would cut the varactor's Q to
a quarter at the same capacitance.

## 4 Failures met

1. **Common mode oscillated at 250 to 360 MHz, no differential start.** The first core had DC-coupled Gm gates and
   both shared tails, and ct was held only by a divider of two 51 kohm resistors. The tails were left with 0.09 to
   0.13 V and ran in triode, so the common mode saw low tail impedance and the floating ct gave it a slow loop. The
   Gm gates were AC-coupled with their own bias (vbn, vcm), which gives each tail 0.2 V, and ct was decoupled by
   2 pF.
2. **Negative conductance too small (-1.3 to -1.9 mS against about 1.7 mS of tank loss).** The A-cell gain at 4 GHz
   was about 1 with 50 to 66 degrees of lag, because the large Gm devices loaded it. Once the gates were AC-coupled,
   the Gm devices were shrunk to 24 um and 40 um, and the A-cell got a differential load resistor that sets f_c.
3. **Band code had no effect.** The gate current of a closed band switch lifted its floating unit nodes until the
   switch stopped conducting. A 0.5 um pull-down on one node of each unit, driven by the same band bit, fixed it.
4. **Bands shifted down by about 8 % once the real dividers were used.** Each quaddiv clock input presents about
   96 fF, not the 15 fF first estimated. The fixed tank capacitor was reduced and the units were rescaled.
5. **Injection too weak with larger switches.** With 24 um and 48 um switches the pulsegen driver no longer
   reached vdd, and the correction fell below that of 12 um. The switch stays at 12 um.
6. **No start at slow with the tank at 0.30 V.** The small-signal ratio of core to tank conductance was 0.48 at
   slow (1.98 at tt). The self-biased A-cell fell to 0.30 mA with 57 degrees of lag, and M3 ran in triode with
   0.12 V across it, because the Gm output common mode was set one PMOS VSG below a 1.14 V supply (0.29 V). The
   common-mode device xm5 was moved to the NMOS side, which holds the Gm output near 0.48 V at every corner, the
   PMOS tail became the fixed one, the A-cell was widened to 32 um and 48 um, and Cc and R_F were doubled. The ratio
   rose to 1.47 at slow (3.54 at tt) in a scratch AC deck with a 50 uA bench feed (not kept).
7. **Common mode relaxed at about 100 MHz after the kick.** The wider A-cell has a common-mode gain of about 12,
   since its load resistor sits between the two outputs, and the tails at 0.17 V leave the Gm cell a common-mode
   transconductance of a few mS. With 1 pF on the centre tap, the core's common-mode conductance (down to -7.7 mS
   near 1 GHz) exceeded the tank's, and both tank nodes swung together between 0.18 and 0.47 V. The centre tap now
   carries 10 pF, which keeps the tank's common-mode admittance above 17 mS from 0.25 to 5 GHz, and the
   common-mode loop gain fell to zero (scratch AC deck, not kept).
