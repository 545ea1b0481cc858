# Rows out of reach

## 1 Rows

Three rows of the specification stay missed after three or more recorded attempts each. Each is printed as unmet by
`signoff run signoff/ilcm.toml` and stands in signoff/pending with its best figure. The analysis of each is given
below, with the attempts where they are recorded in full.

| row | limit | best figure | attempts recorded in |
|---|---|---|---|
| quad_error | at most 2.5° at 3σ over 30 samples at tt | 5.87° in the cells (extracted quaddiv), 4.34° with the buffer of attempt 7 | doc/notes/divider.md section 5 (seven attempts, nine buffer trials) |
| model_agreement | at most 20 % at every corner | 12.2 % at slow, 23.1 % at tt, 27.0 % at fast | doc/notes/loop.md sections 4.0 and 4.2 (three attempts on the slow mode) |
| ftl_sign | 1 at every corner | 1 at tt and fast, 0 at slow | doc/notes/injection.md section 7.1 (ten attempts on the lock range) |

## 2 Quadrature error over mismatch

2.5° at 3σ needs about 0.8° rms of spacing error, which is 1.2 ps rms between two lanes at 2 GHz. The quaddiv alone
gives 2.14° at 3σ over the same 30 samples, most of it from its clock pairs and tails, and each lane buffer gives 1.6 to
2.0 ps rms of delay spread. The buffer's spread comes from the kit's 2 nm length mismatch of its 0.13 µm PMOS (about
2 % of the current whatever the width) over some 200 ps of delay, so a wider device does not average it. A longer
device triples its gate area for the same current, and the stage before it slows by as much as the mismatch falls
(trials b1 to e3). The best cell (attempt 7, a differential first stage at 0.26 µm) reached 4.34° with every duty row
met, still 1.7 times the limit, with no single device above 0.75 ps. Meeting the row needs both the quaddiv's share
and the buffers' share halved, which at this swing needs input devices several times larger than the quaddiv can
drive at its 2.5 mW, or a phase trim of each lane, which the architecture does not hold.

## 3 Model agreement

The model's response to the 20 ps step is (1 − β)^n from the fitted β. At slow the transistor run follows it and the
row is met. At tt and fast the error pulls in at about 0.7 a cycle after the step against 1 − β of 0.64 and 0.54,
passes the pre-step lock point and ends 5 to 7 ps beyond it while still moving 0.3 to 0.4 ps a cycle. That is a lock
point drifting by some 0.1 MHz of free-running frequency a reference cycle, which the model does not hold. The three
recorded attempts removed three candidate sources and left the drift: the bias block's gate drive, 1 nF on vtune and
vref, and 4 pF on gblc's common-mode node. The wake deck's probed copies show a 21 ns recovery of the quaddivs' clock
bias and a vref tail of about 0.06 mV/ns, neither probed in the transistor run. The 40-cycle run at tt (doc/notes/loop.md
section 4.3) shows the same mode after each disturbance: the error's move a cycle first grows and then shrinks over
some 15 cycles, which no first-order (1 − β)^n response does. A model that holds this mode needs its source found
and a state of its own, fitted from transistor runs as long as the 40-cycle run, which takes 2709 s of CPU at tt
against the ten cycles that the loop bench can afford at each corner in CI.

## 4 FTL sign at slow

The settling run at −2 MHz starts at −1.89 MHz against the fitted lock range's low edge of −1.86 MHz at slow, so its
FTL decisions read a tank at the edge of lock and the sign is not the right one. The lock range is one-sided at slow
because the gain-boosted core runs about 64° off the tank's resonance there ("A 167 uW 915 MHz Gain-Boosted LC VCO",
section III.A). A conductance pulse across the tank then advances the phase only when it is much shorter than a
quarter cycle, and the null share of the range is at most (1 − sin θ) / 2, 0.05 at 64°. Ten attempts on the pair,
the pulse widths and a one-sided sink moved the inject bench's low edge at slow from 0.6 MHz below zero to 0.13 MHz
above it, and β from 0.21 to 0.28, and the loop bench's own fit places it at −1.86 MHz, still short of the −2 MHz
preset. A two-sided range needs a core with a phase offset under about 25° or an injection that takes no
energy from the tank, both outside the present cells.
