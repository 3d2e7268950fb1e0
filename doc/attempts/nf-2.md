# Attempts on the nf row, attempt 2

## 1. Row and attempt

The row is `lna:spec:nf`. It holds `noise.nf_max_db` to at most 6.5 dB at every corner, from a
50 ohm source at 290 K. Attempt 2 revises the input stage to the gm-boosted common-gate input.
A cascoded common-source booster inverts s1 and drives M1's gate, so that M1 works as
(1 + A) gm1 at its own current. The two cascoded gain stages stay as they were.

Unless a sentence names another run, each figure here comes from the budget run that
*Corner budget of the front end*, section 1, names. That run is
`python3 -m aubra.sizing.budget --write`, scipy's differential evolution from seed 130 with 12
members per parameter over 300 generations, then three rounds of polish, 127654 sizings
evaluated. It reads the device tables that `signoff sim` made at tt, ss_hot and ff_cold, with
nfet_01v8_lvt beside nfet_01v8 and the body-bias and triode axes.

## 2. Best figure

The run predicts the highest NF from 3.1 to 4.8 GHz as follows.

| NF, dB | tt | ss_hot | ff_cold |
|---|---|---|---|
| whole chain | 5.69 | 6.91 | 5.23 |
| with the later stages noiseless | 4.96 | 6.05 | 4.51 |

The best figure is **6.91 dB at ss_hot**, 0.41 dB over the limit. Every other row holds at its
limit. The first attempt reached 9.01 dB at ss_hot (*Attempts on the nf row, attempt 1*), so
the booster gains 2.10 dB there.

The whole-chain deck of the chain cross-check holds the chosen sizing with kit devices and
resistors, ideal coupling capacitors and its own ideal gate bias. Run through `signoff sim
tests/cases/lna_boost_chain.toml lna_boost_chain --schematic` at each corner, it reads the
figures below beside the hand model's.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| NF at 4 GHz, deck, dB | 5.32 | 6.40 | 4.95 |
| NF at 4 GHz, hand, dB | 5.30 | 6.40 | 4.88 |
| S21 at 4 GHz, deck, dB | 15.72 | 14.66 | 15.32 |
| S21 at 4 GHz, hand, dB | 15.66 | 14.50 | 15.39 |
| lowest in-band S21, deck, dB | 14.53 | 13.24 | 14.29 |
| highest S11, deck, dB | -9.13 | -9.93 | -10.46 |

The deck prints NF at 4 GHz only. The hand model's NF at 4.8 GHz, where it is highest, is the
figure of the row.

## 3. What holds the figure

The search sat on several of its own bounds at once, which the table below shows with the
figure at the corner where each binds.

| bound | held at | figure |
|---|---|---|
| P1dB of at least -24 dBm | ss_hot and ff_cold | -24.0 dBm, set by the output stage |
| idd of at most 14 mA | ss_hot | 14.00 mA, 5.54 mA of it in the booster |
| input stack headroom of at least 100 mV | ss_hot | 100 mV |
| gate under its mirror's ceiling | ss_hot | M1 2 mV under 1.42 V, M2's cascode 5 mV |
| Cbi at most 5 pF | every corner | 4.85 pF, within 1 % of the range's end |

The noise factor at ss_hot, at 4.8 GHz where NF is highest, is 3.91 over the source's 1. Its
largest parts come from section 5 of *Corner budget of the front end*.

| part | share | why it is this large |
|---|---|---|
| booster channel | 1.41 | The booster's drain noise reaches M1's gate at full gain, and its gm (41.7 mS at ss_hot) is bounded by the idd bound. |
| M1 channel | 0.72 | M1 carries 1.02 mA, and its sid / (4 k T gm) is 1.83 at 398 K. |
| M2 channel | 0.36 | d1 has its pole at 2.87 GHz, so stage 2 counts more at the band's top. |
| Rl1 | 0.31 | The input stack's headroom at 1.62 V holds Rl1. |
| all the rest | 1.11 | Mcs and Rdeg, the booster's cascode and load, and the later stages. |

## 4. The review's cases

The sizing answers the four findings of the revision's review as follows.

1. **P1dB at ff_cold.** M1's current at ff_cold is held to at least 0.55 mA and reads
   0.77 mA. The input stage's clip, M1's signal current against its DC current, lies at
   -21.7 dBm there, and P1dB is -24.0 dBm, set by the output stage.
2. **Capacitance at s1.** The booster is cascoded. The s1 allowance comes from the whole
   chain with the booster, Cin's bottom plate and a 20 fF input route: 283 fF at ff_cold
   beyond what the model holds.
3. **Input conductance over corners.** The effective input conductance reads 36.2 / 33.1 /
   31.6 mS at tt / ss_hot / ff_cold, 1.15 : 1, with the booster's gain A at 3.32 / 3.65 / 2.39.
4. **The width fault.** With M1's and Mcs's gates held, half-width M1 takes s1 down by 49 to
   88 mV and leaves the input stack 4 mV of headroom at ss_hot. S11 improves at every corner,
   since the chosen conductance lies above the S11 optimum, and S21 falls to 11.95 dB at
   ss_hot.

## 5. Why the search stops at 6.91 dB

1. **idd and the booster.** The booster's channel noise falls as its gm rises, and its gm
   costs current. With idd held to 14 mA at ss_hot, the booster takes 5.54 mA and the gain
   stages the rest that P1dB needs.
2. **P1dB and the gain stages.** The output stage must swing into 50 ohm, so its current
   cannot fall to free current for the booster.
3. **The supply at ss_hot.** M1's gate and the cascode gates sit on the 1.42 V ceiling of a
   pfet mirror at 1.62 V, which caps s1 and with it Rdeg and Mcs's noise.
4. **No inductors.** The pole at d1 (2.87 GHz at ss_hot) lies in the band, so stage 2's noise
   counts more at the band's top, where NF is highest.

## 6. What stays open

The row stays open on signoff's pending list (`lna:spec:nf*`). The schematic's noise bench at
ss_hot is the next check of this figure. Attempt 3 is a topology study within the
reference's architecture. If it also fails, the three records go to the lock's `out_of_reach`
for the row.
