# Divider and lane clock notes

## 1 Design

The tank drives two copies of quaddiv, each AC-coupled with its own input bias. The lane copy feeds four cml2cmos
buffers that give clk0 (I), clk90 (Q), clk180 (Ib) and clk270 (Qb), each into 60 fF. The feedback copy, with a
cml2cmos on I and an equal dummy buffer on Q, gives the 2 GHz CMOS clock ck to tspc16, which divides it by 16 for
div (125 MHz) and by 64 for cnt (31.25 MHz). The parent div32 holds the feedback path.

### 1.1 quaddiv

Two CML latches form a master-slave loop. Each has a clock pair, a data pair, a cross-coupled pair and 640 ohm rppd
loads. The master tracks while ckp is high and gives I, and the slave tracks while ckn is high and gives Q, 90
degrees later. Each tail mirrors the 50 uA diode current by 18 (0.9 mA).

The clock pairs take the tank through 400 fF cap_cmim and sit on their own bias vb through 12 kohm rhigh, so the
tank's DC level never reaches the tails. vb comes from a small divider with a diode (14 uA at tt) and sits about
0.2 V under vdd, close to the data pairs' sources, so that the on clock device runs in triode with about 0.1 V across
it and the off device turns off. The cross-coupled pairs are as wide as the data pairs, which lets the latch divide
from 0.2 V differential peak at the slow corner. en = 0 opens the vb divider and grounds the mirror gate, and the
loads then pull all four outputs to vdd.

The input load of one copy at each tank node is given below. It was taken from the fundamental of the input current
in the quad bench (`python3 benches/quad.py --corner C`, schematic), with 0.2 V peak on each tank node at 4.0 GHz.

| corner | capacitance (fF) | parallel resistance (kohm) |
|---|---|---|
| tt | 81.6 | 10.5 |
| slow | 79.5 | 10.5 |
| fast | 83.5 | 10.5 |

The two copies therefore add about 165 fF and 5.2 kohm to each tank node, against 0.19 pF for the DC-coupled
divider that they replace.

A noiseless transient can hold the divider in its symmetric state (ip = in) for tens of nanoseconds. Every bench
that contains a quaddiv must therefore start it with a small initial difference on ip and in.

### 1.2 cml2cmos

An NMOS pair under the divider's 0.9 V output common mode cannot pull its output below about 0.7 V, so the buffer is
AC-coupled instead. Each input passes a 100 fF cap_cmim to an inverter that is held at its own trip point by a
50 kohm rhigh feedback resistor. A restoring inverter follows the inp side (bp). It has the input inverters' P/N
ratio and a similar foot switch, so that its trip point tracks theirs across corners. It drives a NAND with en and a
4.9 um / 8 um output inverter. The inn side (bn) carries a dummy gate load equal to the restoring inverter, so that
inp and inn load the divider equally. en = 0 opens the foot switches and the NAND parks out low.

The ibias pin only terminates the bias line in the cell's diode. The inverters are self-biased and their current is
set by their own sizes (0.59 mW a buffer at tt).

### 1.3 tspc16

Six nine-transistor TSPC stages form a ripple chain, each dividing by two with its inverted output on its D input.
The first stage runs from a gated clock. Two TSPC flops clocked on ck's falling edge sample slip and delay it by one
cycle, and their NOR (hold) is high for exactly one ck cycle after each rising edge of slip. The gated clock is
NOR(ckb, hold). Because hold changes only while ck is low, the gated clock carries no runt pulse. One ck pulse is
therefore removed for each slip, and div moves 500 ps later.

rst pulls the first stage's x node low and opens its pull-up, and a small NMOS on every stage output pulls that
output low. The first stage stops at the next ck edge and the later stages see no clock, so div, cnt and every
stage output are held low with no static current. After rst falls, the first ck rising edge sets every stage at
once, and div rises one ripple delay after that edge. An edge that comes less than the clock insertion delay (about
0.1 ns) before rst's fall can also launch div, because the first stage sees ck through two gates.

The stages are dynamic. While ck is stopped in standby, rst must be held high, because the outputs otherwise float
and the counter draws about 20 uA.

### 1.4 div32

The parent contains the feedback quaddiv, the I buffer (ck), the dummy Q buffer and tspc16. The dummy buffer's
output carries a 5 fF estimate of a tspc16 clock input.

## 2 Timing for the logic

The counter and buffer behaviour that the sequencer relies on is summarised below, from the runs of section 4.

| item | value |
|---|---|
| div while rst = 1 and ck runs | low (below 0.12 V) |
| ck edge that launches div's first rising edge after rst falls | the first ck rising edge after the fall |
| delay from that ck edge to div's rising edge | 0.48 ns (fast), 0.66 ns (tt), 0.93 ns (slow) |
| effect of one rising edge of slip | exactly one ck cycle removed, div 500 ps later |
| delay from a tank crossing to div's rising edge | 0.61 ns (fast), 0.83 ns (tt), 1.17 ns (slow) |
| div period variation with the state of the cnt stages | about 1 ps |
| buffer output after en rises (tt) | one long pulse, then regular after 4.2 ns, duty within 50 +- 2 % after 5.2 ns |

The buffers need about 4 ns after en to settle their self-bias and emit one long pulse first, so tspc16 must be
held in reset through wake. It must also stay in reset through standby, as 1.3 says.

## 3 Devices

The device counts below are MOS transistors, with the kit's resistors and capacitors listed apart.

| cell | MOS | resistors and capacitors |
|---|---|---|
| quaddiv | 18 | 4 rppd |
| cml2cmos | 17 | 2 rhigh, 2 cap_cmim |
| tspc16 | 90 | none |
| div32 | 142 | 4 rppd, 4 rhigh, 4 cap_cmim |

The sizes came from quick runs of the cells themselves, made before tables/ existed. The gm/ID values in the device
comments were read back from tables/gmid_nmos_tt.csv at each device's current density afterwards. Every device
carries junction areas from the kit's own formulas, and every internal net carries an estimated wire capacitance.
Until the bias cell is in the benches, each ibias pin is fed 50 uA through a 26 um by 0.5 um rppd from a separate
supply.

## 4 Results

The figures below come from the schematic with no mismatch. div_chain drives both dividers with a 4.0 GHz
differential sine of 0.6 V peak on a 0.6 V common mode behind 50 ohm, and takes logic edges at half the supply.
r9_tspc_reset drives two counters from a 2 GHz CMOS clock with 40 ps edges behind 100 ohm. The two crossings were run
with the same decks and a header of their own (ss at 1.14 V and -40 C with wcs passives, ff at 1.14 V and 105 C with
bcs passives).

| figure | fast | tt | slow | ss, 1.14 V, -40 C | ff, 1.14 V, 105 C | deck |
|---|---|---|---|---|---|---|
| lane duty cycle, each of four phases (%) | 49.14 | 49.88 | 50.60 | 50.34 | 50.12 | div_chain |
| largest quadrature spacing error (degrees) | 0.000 | 0.000 | 0.007 | 0.000 | 0.000 | div_chain |
| lane quaddiv power (mW) | 3.21 | 2.38 | 1.74 | 1.55 | 2.70 | div_chain |
| each lane cml2cmos with 60 fF (mW) | 0.70 | 0.59 | 0.47 | 0.42 | 0.65 | div_chain |
| div32 power (mW) | 4.49 | 3.44 | 2.63 | 2.33 | 3.89 | div_chain |
| quaddiv delay, tank crossing to I (ps) | 40 | 43 | 43 | 49 | 36 | div_chain |
| cml2cmos delay, I crossing to ck (ps) | 108 | 149 | 230 | 280 | 127 | div_chain |
| tspc16 delay, ck to div (ps) | 462 | 636 | 892 | 860 | 585 | div_chain |
| div period (ns) | 8.001 | 8.001 | 8.002 | 8.001 | 8.001 | div_chain |
| r9_div_low | 1 | 1 | 1 | 1 | 1 | r9_tspc_reset |
| r9_ck_cycles (rst falling in a ck high and a ck low phase) | 1 | 1 | 1 | 1 | 1 | r9_tspc_reset |
| slip_cycles (slip rising before a ck fall and mid-way through ck low) | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | r9_tspc_reset |
| tspc16 power (mW) | 0.25 | 0.22 | 0.19 | 0.19 | 0.21 | r9_tspc_reset |

The following scratch runs were not kept as benches. The div_chain deck at slow with a 4.6 GHz clock divided
correctly (div period 6.958 ns), with lane duty cycles of 51.6 %. A quaddiv alone at 4.6 GHz at slow, loaded by
10 fF, toggled with 0.41 V single-ended swing and a 0.11 V average tail. With en = 0 and the clock still running at
tt, the lane quaddiv drew 1.5 uA, a lane buffer 0.4 nA with its output at 0 V, and div32 3.2 uA with rst held high.
A quaddiv and one buffer woken by en at tt, with a 20 uA, 30 ps kick into ip, gave the wake timing of section 2.

## 5 Failures and fixes

The first quaddiv, with 8 um data and cross-coupled pairs and tails 16 times the diode, gave only 0.13 V
single-ended swing at tt. The tails sat at 0.14 V in triode and the data pairs could not steer fully. Doubling the
data pairs and raising the tails to 24 times the diode gave 0.58 V.

With 420 ohm loads, or with tails 20 times the diode, the latch stopped regenerating at 4.6 GHz at slow (0.1 V
swing). The 500 ohm loads and 24 times tails keep 0.41 V there, at 2.38 mW at tt.

A DC-coupled mirror-load amplifier for cml2cmos was rejected by hand analysis before any run, because of the output
floor given in 1.2. The first AC-coupled buffer ran its input inverters from a foot that mirrored ibias by 8 and
drove the NAND directly. Tuned to 49.9 % duty at tt, it gave 39 % at ss, 1.14 V, -40 C, because the foot sat in
deep triode (0.04 V) and starved the inverters to a 0.26 to 0.81 V swing. Plain foot switches and a restoring
inverter with the input inverters' ratio and foot fixed it (50.3 % there).

In tspc16, the first reset held x1 low against the first stage's PMOS pull-up, which drew 100 uA in div32 while rst
was high and ck was stopped. A PMOS in series with that pull-up, gated by rst, removed the fight (3.2 uA).

The first div_chain traced div's edge back by one ck period and gave 139 ps for tspc16. The ripple delay is longer
than one ck cycle, so the deck now steps back through each stage output. At ss, 1.14 V, -40 C the buffer's delay
passed half a ck period, and tracing I through either crossing direction put the tank edge 250 ps late, so the deck
now takes I's rising crossing only. Counting ck edges up to div's rising edge gave 2 at tt and slow but 1 at fast,
so r9_ck_cycles now counts up to the edge that launches div.

Comparing adjacent div periods gave slip_cycles of 0.993 to 0.996, because the two cnt stages load div differently
in each of their four states. The deck now compares div edges four periods apart.

A div_chain run at slow with the final buffer failed its duty measurements, because the lane quaddiv had stayed in
its symmetric state for 30 ns of a noiseless run. The deck now starts one output of each divider high.

## 6 Open items

The tails do not reach a 0.25 V minimum at slow. They sit near 0.11 to 0.17 V at every corner, because the clock
pairs hang from the tank's 0.6 V common mode and the latch needs its swing above them. Raising the clock common mode
alone did not help in a scratch run at slow and 4.6 GHz. At 0.75 V the tail averaged 0.16 V, and at 0.8 V it
averaged 0.17 V and the divider failed. The latch works at 4.6 GHz at slow as it stands, but its current follows
the tank's DC level.

The feedback buffers and tspc16 take 1.06 mW at tt (div32 less one quaddiv), against an allotment of 0.8 mW that
did not count the dummy Q buffer. quaddiv power at fast is 3.21 mW, against an allotment of 2.5 mW that is set at tt.
cml2cmos has 17 transistors against a budget of about 12, and tspc16 has 90 against about 80.

No run yet has mismatch, the extracted divider or the bias cell.
