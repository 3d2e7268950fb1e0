# Attempts on the nf row, attempt 1

## 1. Row and attempt

The row is `lna:spec:nf`. It holds `noise.nf_max_db` to at most 6.5 dB at every corner, from a
50 ohm source at 290 K. Attempt 1 is the sizing module's corner budget. No circuit has been
simulated whole yet, so every figure here is hand analysis.

Unless a sentence names another run, each figure comes from the budget run that *Corner budget
of the front end*, section 1, names. That run is `python3 -m aubra.sizing.budget --write` with
search seed 130 and 16000 draws, the 12 best refined over 12 rounds, 20908 sizings evaluated.
It reads the device and passives tables that `signoff sim` made at tt, ss_hot and ff_cold.
A figure that the budget page does not print comes from the same model at the chosen sizing.

The hand model's parts are compared with ngspice at one point by
`python3 -m pytest tests/test_sizing_cross.py`. It compares Zin, the common-gate stage's NF and
the S11-optimum gm at tt, and one gain stage's gain at all three corners.

## 2. Design

The budget run chose one sizing for all three corners. Its input stage and gain stages are as
follows at tt, from section 2 of *Corner budget of the front end*.

| part | value at tt |
|---|---|
| M1 | 21 fingers of 4 um, L 0.15 um |
| input stage current | 2.44 mA, PTAT weight 1.135 |
| Rl1 | 143.6 ohm of res_high_po |
| Mcs | 16 fingers of 4 um, L 0.15 um, Vds 0.45 V |
| Rdeg | 72.17 ohm of res_high_po |
| stage 2 | 36 fingers of 4 um, L 0.15 um, 3.77 mA, load 80 ohm |
| output stage | 28 fingers of 4 um, L 0.15 um, 6.26 mA, load 97.35 ohm |

## 3. Predicted NF

The budget run predicts the highest NF from 3.1 to 4.8 GHz at each corner as follows.

| NF, dB | tt | ss_hot | ff_cold |
|---|---|---|---|
| whole chain | 7.06 | 8.16 | 6.21 |
| input stage alone | 5.93 | 6.93 | 4.98 |

The best figure is **8.16 dB at ss_hot**, 1.66 dB over the limit. Even with the following
stages noiseless, the input stage alone reads 6.93 dB at ss_hot.

## 4. Noise terms at ss_hot

At ss_hot the noise factor is 6.55, with the source counting 1. Its terms, each the highest in
band, come from section 5 of *Corner budget of the front end*.

| term | share | why it is this large |
|---|---|---|
| M1 channel | 1.91 | The device table gives nfet_01v8 at L 0.15 um a sid / (4 k T gm) of 1.80 at ss_hot. At 398 K against a 290 K source that is about 2.5 per unit gm Rs, and S11 holds gm Rs near 1 (20.2 mS). |
| stages after the input (Friis) | 1.61 | The common-gate stage has a voltage gain of only 1.06 to 1.30 from the source EMF to d1, because headroom holds Rl1 at 172 ohm at ss_hot. Stage 2's own noise referred to its gate is 2.78 / gm2 in units of 4 k T0. |
| Rl1 | 1.37 | A matched common-gate stage with a resistor load adds about 4 Rs / Rl1 x 398/290, which is 1.59 for 172 ohm. *A Novel CMOS Low-Noise Amplifier Design for 3.1- to 10.6-GHz Ultra-Wide-Band Wireless Receivers*, Section III.B, says such a resistor "substantially degrades the noise performance". |
| Mcs with its degeneration | 0.67 | Its share is about Rs / Rdeg x 398/290, which is 0.79 for the 87 ohm that headroom allows Rdeg at ss_hot. |

## 5. Currents and headroom at ss_hot

The input stack holds Rl1, M1, Mcs and Rdeg. Its current rises 1.225 times at ss_hot, from
the PTAT weight of 1.135, to hold gm1 (sections 3 and 6 of *Corner budget of the front end*).
Rl1 and Rdeg are 172 and 87 ohm there, their tt values scaled by the passives table. So
I1 (Rl1 + Rdeg) is 0.77 V at 2.98 mA. Mcs is held at 0.45 V across it, and the least
saturation margin in the stack is 103 mV.

## 6. Why no sizing of this topology reaches 6.5 dB

1. **S11 caps gm1.** The S11 study of *Corner budget of the front end*, section 7, puts the
   upper edge of the -8 dB window at 28.3 mS at ss_hot. With the body effect, gmb is about
   0.18 gm, and the input conductance is gm + gmb. M1's share falls roughly as 1/gm, so at that
   edge it would still be about 1.4 (1.91 x 20.2 / 28.3), with no margin left on S11.
2. **1.62 V at ss_hot caps Rl1 and Rdeg.** A larger Rl1 or Rdeg lowers their shares, but only
   by lowering I1. That costs gm1 and raises M1's share.
3. **No inductors.** The pole at d1 (8.30 GHz at ss_hot) and stage 2's input capacitance hold
   the common-gate gain at or under 1.3. The following stages then add 1.03 to 1.61 to the noise
   factor over the corners. The reference design resonates these capacitances with spirals,
   which this release excludes.

## 7. Other runs of the search

Two more runs of the same search, with seeds 7 and 11 and the budget's other settings,
reached 8.26 dB and 7.94 dB at ss_hot. They were run while this record was written, and their
sizings are not committed. The search's own spread is therefore about 0.3 dB.

The first committed budget ran on an earlier model, which summed each stack's drops instead
of holding every device in saturation. Its sizing predicted 8.18 dB at ss_hot with seed 130.
Evaluated by the present model while this record was written, that sizing puts Mcs 73 mV into
triode at ss_hot.

## 8. What stays open

The row stays open on signoff's pending list (`lna:spec:nf*`). Attempt 2 is the noise bench
on the LNA schematic at ss_hot, once its template exists, to confirm or refute this hand
figure. Attempt 3 looks for a topology change that keeps the reference's architecture. One
example is a p-channel current source that supplies part of M1's current at d1, so that Rl1
can be larger at the same drop. Its own noise would have to stay under the resistor's. Such a
change replaces a resistor load and needs a design review. If those attempts also fail, the
three records go to the lock's `out_of_reach` for the row.
