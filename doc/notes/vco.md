# Oscillator design notes (vco)

## 1 Design

The parent vco holds four cells: the gain-boosted core gblc, the tank (band bank, varactor pair and centre-tap
bias), the coil model and the injection pair injpair. The two quaddiv copies are not part of vco, but every bench
below places both of them on the tank with their outputs loaded by 20 fF each.

### 1.1 Tank and coil

The tank's DC comes from the bias block's reference vref (0.30 V), not from vdd. The centre tap hangs from vref
through 0.1 kohm of rppd and is held by 10 pF of cap_cmim. The centre tap draws no DC current, so the 120 uA divider
of the first design and its 144 uW of standby power are gone. With the tank at 0.30 V, the NMOS injection switch
keeps at least 0.3 V of overdrive at slow. The 10 pF also holds the common mode of both tank nodes from about
50 MHz upwards, where the core's common-mode conductance turns negative (section 4, failure 7).

The varactor pair is sg13_lv_nmos with rfmode = 1 (W 74 um, L 0.25 um, 8 fingers), with its gate on vtune and its
source and drain on the tank node, so a higher vtune gives more capacitance and a lower frequency. Fingers of about
9 um give a Q of 4.8 at the largest capacitance at slow, against 4.5 with 2 um fingers at tt. Fifteen thermometer
units of cap_cmim pairs with NMOS switches make the 16 bands. The coil is 3.18 nH differential (two 0.993 nH halves
with k = 0.6), with Q = 11 at 4 GHz and 27 C and aluminium's 0.39 %/C on its series resistance.

### 1.2 Core

Each half follows "A 167 uW 915 MHz Gain-Boosted LC VCO", section II.A (Fig. 5). The tank node drives the A-cell
through Cc (0.6 pF). The A-cell is an inverter (36 um NMOS, 54 um PMOS) self-biased by a 10 kohm R_F, between a
footer and a header switch. A 0.73 kohm rhigh between the two A-cell outputs sets the A-cell's corner frequency.
Each A-cell input also sees the opposite output through 40 fF, which cancels most of the A-cell's Miller capacitance
in the differential mode. The A-cell output drives the Gm-cell gates through coupling capacitors, and the Gm-cell
output (gmo) is coupled to the tank through C2 (0.4 pF).

The two Gm-cells share one PMOS tail (2.7 mA at tt) and one NMOS tail (1.9 mA), and no capacitor sits on either
shared source node. xm5, an NMOS beside the NMOS tail with its gate on the Gm output common mode, takes the
difference between the tails (section II.B of the paper). Because xm5 is referred to vss, the Gm output common mode
sits near 0.5 V at every corner, and M3 and M4 each keep 0.3 to 0.4 V. The PMOS Gm gates take their DC from the
shared NMOS source, which keeps the PMOS tail 0.2 to 0.4 V below vdd.

The load resistor is rhigh for its temperature coefficient of -0.23 %/C. The oscillator runs below the tank's
resonance by an offset that grows as the coil's resistance rises with temperature, and the rhigh load raises the
A-cell's corner with temperature by about as much, which shortens that offset again (section 4, failure 10).

### 1.3 Standby

en = 0 pulls the PMOS mirror gate to vdd and opens the A-cells' header and footer, so the core draws only leakage and
the 1 uA of a vdd/2 divider. In standby that divider holds the A-cell inputs and the Gm output common mode near
vdd/2, their levels when running, so that en moves little charge through Cc and C2 onto the tank.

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
`python3 benches/vco_tune.py --corner CORNER --mode live` on the schematic: band 7, vtune from a bench source
through the rdac's output network, 0.30 to 1.20 V in 0.05 V steps, 16 ns from a 0.2 V differential kick with the
last 8 ns measured, a 5 ps maximum step, and vref from the bias block. The ends are where the frequency has moved
10 % and 90 % of its whole swing between 0.30 and 1.20 V. The slope is negative, since a higher vtune gives a lower
frequency.

| corner | low end (V) | high end (V) | mean slope (MHz/V) | peak slope (MHz/V) | swing, 0.30 to 1.20 V | amplitude (V) |
|---|---|---|---|---|---|---|
| tt | 0.405 | 1.063 | -390 | -422 at 0.725 V | 321 MHz (8.4 %) | 0.96 to 1.13 |
| slow | 0.413 | 1.000 | -452 | -518 at 0.725 V | 332 MHz (9.1 %) | 0.68 to 0.82 |
| fast | 0.400 | 1.087 | -357 | -380 at 0.825 V | 306 MHz (7.7 %) | 1.15 to 1.35 |

The oscillator swings about 1 V differential at tt, so the varactor's C-V curve is smeared over a wider range than
its small-signal step, and the high end lies 0.05 to 0.14 V above 0.95 V. The range has its middle near 0.73 V,
where the rdac's range of 0.447 to 0.944 V (tt) also has its middle, so moving the varactor would not help. That
range holds 62 % of the swing at tt, 70 % at slow and 59 % at fast, and it is what the band table and the span of
section 4 were measured with. An earlier table, taken with a smaller core, a 50 um varactor and 0.55 V of amplitude,
gave ends of 0.49 to 0.97 V at tt.
