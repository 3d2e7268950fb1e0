# Attempts on the nf row, attempt 1: the corner budget

Row: `lna:spec:nf`, `noise.nf_max_db` <= 6.5 dB at every corner, 50 ohm source at 290 K.
Attempt 1 is the sizing module's corner budget. No circuit has been simulated whole yet: every
figure here is hand analysis. The main figures come from the run named in *Corner budget of the
front end* (`python3 -m aubra.sizing.budget --write`: search seed 130, 16000 draws, 12 refined
over 12 rounds, 20908 sizings evaluated, on device tables from `signoff sim` at tt, ss_hot and
ff_cold). The hand model's parts are checked against ngspice at one point in
`tests/test_sizing_cross.py`: Zin, the common-gate stage's NF, the S11-optimum gm, and one gain
stage's gain at three corners.

## Best figure

NF at ss_hot, highest from 3.1 to 4.8 GHz: **8.16 dB predicted**, for the sizing in
`aubra/sizing/chosen.toml`. The same sizing gives 7.06 dB at tt and 6.21 dB at ff_cold.

Other runs of the same search were made by hand while this attempt was written; they are not
committed. With seeds 7 and 11 it reached 8.26 dB and 7.94 dB, so the search's own spread is
about 0.3 dB. An earlier form of the model reached 7.66 to 7.87 dB. That form summed each
stack's drops instead of holding every device in saturation, and it had no target on in-band
S21 ripple (3 dB; not a row, see the budget). It let Mcs run 73 mV into triode at ss_hot. No run
of the present model reached 7.9 dB.

## Where the noise comes from at ss_hot (noise factor 6.55; source = 1)

| term | share | why it is this large |
|---|---|---|
| M1 channel | 1.91 | The kit's nfet_01v8 at L 0.15 um has sid / (4 k T gm) of 1.6 to 1.8 (device table). At 398 K against a 290 K source that is 2.4 to 2.5 per unit gm Rs, and S11 holds gm Rs near 1 (below). |
| stages after the input (Friis) | 1.61 | The common-gate stage has a voltage gain of only 1.1 to 1.3 from the source EMF to d1, because headroom holds Rl1 near 170 ohm at ss_hot. Stage 2's own noise is about 2.3 / gm2 (in units of 4 k T0) referred to its gate. |
| Rl1 | 1.37 | About 4 Rs / Rl1 x 398/290 for a matched common-gate stage with a resistor load. Lu et al., Section III.B: a resistor load "substantially degrades the noise performance". |
| Mcs with its degeneration | 0.67 | About Rs / Rdeg x 398/290, with Rdeg held to 87 ohm at ss_hot by headroom. |

## Why no sizing of this topology reaches 6.5 dB

1. **S11 caps gm1.** The S11 study (Lu et al., Section III.A, Fig. 5) puts the upper edge of
   the -8 dB window at 28.3 mS at ss_hot. With the body effect (gmb about 0.17 gm), the input
   conductance is gm + gmb. M1's share goes as about 2.45 / (gm Rs), so even at that edge it
   cannot fall below about 1.7, with no margin left on S11.
2. **1.62 V at ss_hot caps Rl1 and Rdeg.** The input stack holds Rl1, M1, Mcs and Rdeg. Its
   current rises 1.23x at ss_hot (PTAT weight 1.14) to hold gm1. So I1 x (Rl1 + Rdeg) is
   0.77 V there (2.98 mA into 172 + 87 ohm). Mcs is held at 0.45 V across it, and the least
   saturation margin in the stack is 103 mV.
   A larger Rl1 or Rdeg lowers their shares, but only by lowering I1, which costs gm1 and
   raises M1's share.
3. **No inductors.** The pole at d1 (8.3 GHz at ss_hot) and stage 2's input capacitance hold
   the common-gate gain under 1.3. The following stages then add 1.0 to 1.6 to the noise factor.
   The reference design resonates these capacitances with spirals, which this release excludes.

Even with the following stages noiseless, the input stage alone reads 6.93 dB at ss_hot.

## What stays open, and the next attempts

The row stays open in `signoff/pending` (`lna:spec:nf*`). Attempt 2 is the noise bench on
the LNA schematic at ss_hot, once the template exists, to confirm or refute this hand
figure. Attempt 3 looks for a topology change inside the plan's rules. One example: a
p-channel current source that supplies part of M1's current at d1, so that Rl1 can be larger
at the same drop. Its own noise would have to stay under the resistor's. The plan names
resistor loads, so that change would go to a design review. If those attempts also fail, the
three records go to the lock's `out_of_reach` for the row.
