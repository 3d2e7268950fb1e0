# Attempts on the nf row, attempt 3

## 1. Row and attempt

The row is `lna:spec:nf`. It holds `noise.nf_max_db` to at most 6.5 dB at every corner, from a
50 ohm source at 290 K. Attempt 3 measures the sizing of attempt 2 as a circuit. The cell
`lna_core` draws that sizing with kit devices, kit MiM capacitors and poly resistors, and its
own mirrors bias each stage from a current input. The noise bench runs `.noise` on it with a
50 ohm source and refers NF to 290 K at each corner.

Each simulated figure here comes from the runs that *LNA core on its schematic*, section 1,
names, `signoff sim signoff/lna.toml noise --corner C --schematic --samples 0` at tt, ss_hot
and ff_cold. The budget's figures come from the run that *Corner budget of the front end*,
section 1, names.

## 2. Best figure

The schematic reads the highest NF from 3.1 to 4.8 GHz given below, beside the hand model of
the same schematic and the corner budget.

| NF, dB | tt | ss_hot | ff_cold |
|---|---|---|---|
| schematic, noise bench | 5.09 | 6.19 | 4.63 |
| hand model of the schematic | 5.10 | 6.12 | 4.76 |
| corner budget | 5.69 | 6.91 | 5.23 |

The best figure is **6.19 dB at ss_hot**, 0.31 dB under the limit, on the schematic. The
schematic holds no wiring, no input route and no MiM bottom plate. The budget adds the
layout's expected share of these, 30 fF at s1, 20 fF at the pad and at each drain, and 8.5 fF
per pF of MiM, and with them predicts 6.91 dB. The row is therefore met on the schematic and
predicted to fail after extraction by 0.41 dB.

## 3. What holds the figure

The noise bench's share table at ss_hot, at 4.8 GHz, gives the largest parts of the added
noise factor. The hand model's shares at the same point stand beside them, for the schematic
and with the budget's layout allowances.

| part | schematic, noise bench | hand model of the schematic | corner budget |
|---|---|---|---|
| booster, whole device | 1.18 | 1.15 | 1.41 |
| M1 channel | 0.53 | 0.50 | 0.72 |
| Rl1 | 0.31 | 0.31 | 0.31 |
| M2 channel | 0.25 | 0.25 | 0.36 |
| Mcs channel | 0.19 | 0.18 | 0.19 |

The bench's row for a device sums all its generators, the hand model's its channel alone. In
the hand model, the layout's allowances raise the booster's share by 0.26, M1's by 0.22 and
M2's by 0.11, and leave Rl1 and Mcs as they are.

## 4. What stays open

The row stays open on signoff's pending list (`lna:spec:nf*`) until the extracted layout is
measured. The layout must keep the capacitance at s1, at the pad and at M1's gate under the
budget's allowances, or the row fails there. If the extracted NF misses, the next attempt is
the topology study within the reference's architecture. The three records then go to the
lock's `out_of_reach` for the row.
