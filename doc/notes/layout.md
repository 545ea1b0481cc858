# Layout of the quadrature divider

## 1 Design

layout/quaddiv.py draws quaddiv from the kit's PCells (nmos, pmos, rppd, rhigh, cmim) and wires them with gdstk.
`make layout` writes build/layout/quaddiv.gds, and `make layout-plot` draws doc/layout_quaddiv.png from it. The
block is 45.3 um wide and 70.3 um tall (3188 um2 of bounding box, `signoff run signoff/quaddiv.toml`).

![quaddiv layout](../layout_quaddiv.png)

### 1.1 Floorplan

The two latches sit side by side above the bias devices and the coupling capacitors. The slave is the master
mirrored about the block's centre line, so the I and Q latches, their loads and their tails have the same shapes in
the same order. Each latch is one cell, drawn once, with its rows from the bottom:

| row | devices | reason |
|---|---|---|
| substrate tie and vss plate | ptap along the bottom and up the outer edge, Metal2 plate | ties the tails' sources and the substrate, every n+ active within 20 um of a tie (LU.b) |
| tail | 8 fingers of 10.5 um, 0.5 um long | one device, drawn the same in both latches |
| clock pair | two devices of 4 fingers of 8 um | side by side over the tail, sources on one Metal2 plate |
| data and hold pairs | four devices of 4 fingers of 6 um | each pair over its clock device, sources on one plate |
| buses | ip, in, qp, qn on Metal4 with vdd shields | the outputs of one latch reach the gates of the other |
| loads | two rppd of 2 x 4.6 um | vdd rail on Metal4 above them |

The coupling capacitors (400 fF each) take the bottom 17 um, with their top plates on TopMetal1 as the ckp and ckn
ports. Their bottom plates rise on Metal5 in the gap between the latches to two Metal4 clock lines, and each line
taps the track device of one latch at its outer edge and the hold device of the other at its inner edge. Each clock
line is therefore 22.4 um long from end to end, and both are fed from the centre, so each latch sees 17.4 um of wire
on one clock phase and 5.0 um on the other, the same in both latches.

### 1.2 Bus order

Each bus line has its complement on one side and a vdd shield on the other: shield, ip, in, shield, qp, qn, shield.
The first order (ip, in, qp, qn with no shields) put 5.2 fF between in and qp and 0.9 fF between ip and qn. An I
line couples the Q edges into its own a quarter period away, and that coupling alone gave 1.49 deg of spacing error
with no mismatch at tt in the quad bench, against 0.007 deg on the schematic. With the shields the four lines carry
20.9 to 21.6 fF each, 5.9 fF of it to their complement and 1.0 fF to each line of the other phase, and the
error fell to 0.20 deg (`signoff sim signoff/ilcm.toml quad --corner tt --samples 0`, extracted quaddiv, 0.198 deg on the final drawing).

### 1.3 Bias devices

The clock bias (header, lift diode and its two resistors), the tail diode, the standby switch and the enable
inverter stand in one row under the latches. Each pin rises on Metal3 to a Metal4 track of its net, and the 100 fF
hold capacitor of vb sits at the right, its top plate brought to the vb track through TopVia1. The two 12 kohm gate
resistors stand on either side of the clock risers, mirrored.

## 2 Extracted loads

Capacitance only, from `signoff extract signoff/quaddiv.toml quaddiv` (Magic), summed over each net's capacitors:

| net | fF | schematic estimate before the layout (fF) |
|---|---|---|
| ip, qp | 20.9, 21.0 | 4 |
| in, qn | 21.6, 21.5 | 4 |
| gp, gn | 19.2, 19.3 | 3 |
| mtrack, mhold, strack, shold | 10.9 | 2 |
| tailm, tails | 15.4 | 3 |
| ibias | 28.3 | 2 |

The data and hold devices' drain fingers and the bus lines make most of the output load. The extracted netlist has
one device for each finger, 81 in all against 25 MOS in the schematic. The first drawing had 16 tail fingers of
5.25 um and 8 clock fingers of 4 um (113 devices), and with both quaddivs extracted the loop bench at tt took 2747 CPU
seconds against 1647 on the schematic (`signoff sim signoff/ilcm.toml loop --corner tt`, and the CI run of
2026-12-23), which left too little of the bench's 30 minutes at the slower corners. The tails, which carry DC, and the
clock pairs now have half as many fingers, each twice as long.
