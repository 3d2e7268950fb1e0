# Attempts on the nf row, attempt 1

## 1. Row and attempt

The row is `lna:spec:nf`. It holds `noise.nf_max_db` to at most 6.5 dB at every corner, from a
50 ohm source at 290 K. Attempt 1 is the sizing module's corner budget of the plain topology,
a common-gate input with a degenerated nfet current source followed by two cascoded
common-source stages with resistor loads.

The attempt has two figures. The first came from a hand model that judged each stage on its
own. A whole-chain simulation then showed that model optimistic, so the model was mended and
the budget searched again. The corrected figure stands.

## 2. Corrected figure

Unless a sentence names another run, each figure in this section and the next comes from the
budget run of the plain topology committed as 6d9523c, whose *Corner budget of the front end*
is the version of that commit. That run is `python3 -m aubra.sizing.budget --write` with
search seed 130 and 16000 draws of the random search then in use. It reads the
device table with its body-bias axis and the passives table that `signoff sim` made at tt,
ss_hot and ff_cold. Its small-signal model is one network of the whole chain, with the
coupling dividers, the output capacitor, the MiM bottom plates and each device at its own Vsb.
It rejects every sizing with a gate that its bias circuit cannot make.

The run predicts the highest NF from 3.1 to 4.8 GHz as follows.

| NF, dB | tt | ss_hot | ff_cold |
|---|---|---|---|
| whole chain | 7.79 | 9.01 | 6.65 |
| with the later stages noiseless | 6.42 | 7.50 | 5.42 |

The best figure is **9.01 dB at ss_hot**, 2.51 dB over the limit. Every other row holds at its
limit, so nf is the one row the budget predicts to fail.

The whole-chain deck of the chain cross-check holds the chosen sizing with kit devices and
resistors, ideal coupling capacitors and its own ideal gate bias. Run through `signoff sim
tests/cases/lna_chain.toml lna_chain --schematic` at each corner, it reads the figures below
beside the hand model's at 4 GHz.

| at 4 GHz | tt | ss_hot | ff_cold |
|---|---|---|---|
| NF, deck, dB | 7.55 | 8.64 | 6.49 |
| NF, hand, dB | 7.54 | 8.67 | 6.46 |
| S21, deck, dB | 16.41 | 15.01 | 17.50 |
| S21, hand, dB | 16.40 | 14.89 | 17.58 |

## 3. Noise terms at ss_hot

At ss_hot NF is highest at 4.8 GHz. The terms there come from section 5 of that version of
*Corner budget of the front end*, each as a share of the noise factor with the source counting 1.

| part | share | why it is this large |
|---|---|---|
| M1 channel | 2.15 | M1's sid / (4 k T gm) is 1.68 at ss_hot, at 398 K against a 290 K source, and S11 holds gm Rs near 1 (22.9 mS). |
| M2 channel | 1.58 | The common-gate stage gives little voltage gain to d1, and the pole at d1 (4.52 GHz) takes more of it at the band's top. |
| Rl1 | 1.38 | A matched common-gate stage with a resistor load adds about 4 Rs / Rl1 times 398/290. |
| Mcs and Rdeg | 1.09 | Headroom at 1.62 V holds Rdeg to 37 ohm there. |
| every other part | 0.74 | Rl2, the cascodes, the output stage and the gate-bias resistors. |

## 4. What the correction changed

The first figure was **8.16 dB at ss_hot**, from the same search on a model that judged each
stage alone. Three things moved it.

1. **Coupling dividers and the output capacitor.** Each 2 pF coupling capacitor divides with
   the next stage's input, and the output needs a capacitor of its own. The old model's S21
   was 2.1 to 2.9 dB high against the whole-chain deck, and the noise of stage 2 reached the
   output through the divider. Against the deck at the old sizing the old model read S21 at
   4 GHz 2.3 to 2.9 dB high and NF 0.37 to 0.50 dB low. The mended model holds S21 at 4 GHz
   within 0.12 dB and NF within 0.03 dB of the deck at every corner (section 2).
2. **Body effect.** The device table was taken at Vsb 0. With s1 near 0.7 V the old sizing
   needed M1's gate at 1.715 V at ss_hot in the deck, above the 1.62 V supply. The search now rejects such
   a sizing. In the corrected sizing M1's gate and both cascode gates sit on their ceiling of
   1.42 V at ss_hot.
3. **Resistor heads.** A load drawn as short legs is mostly heads, whose skew differs from the
   body's. The model now takes them apart.

## 5. Why no sizing of this topology reaches 6.5 dB

1. **S11 caps gm1.** The upper edge of the -8 dB window is 29.3 mS at ss_hot (section 7 of
   that version of *Corner budget of the front end*). M1's share falls roughly as 1 / gm1, so at that edge it would
   still be about 1.7 (2.15 x 22.9 / 29.3).
2. **1.62 V at ss_hot caps the input stack.** M1's gate cannot rise past 1.42 V, so s1, Rdeg and
   Mcs share what lies under it. A larger Rdeg or Rl1 lowers their shares only by lowering I1,
   which costs gm1.
3. **No inductors.** The poles at d1 and d2 (4.52 and 3.89 GHz at ss_hot) fall inside the band,
   so the common-gate stage's gain at the band's top is small and stage 2's noise counts almost
   fully. The reference design resonates these capacitances with spirals, which this release
   excludes.

## 6. What stays open

The row stays open on signoff's pending list (`lna:spec:nf*`). Attempt 2 revises the input
stage to the gm-boosted common-gate input (*Attempts on the nf row, attempt 2*). If it and
attempt 3 also fail, the three records go to the lock's `out_of_reach` for the row.

The corrected figure of this attempt was searched with the random search that preceded
scipy's optimisers. The sizing module no longer holds that search. The budget page now
describes the boosted sizing, so the figures of sections 2 to 5 above are kept here as the
record of this attempt, with the commit of the page they come from.
