# Attempts on the nf row, attempt 4

## 1. Row and attempt

The row is `lna:spec:nf`. It holds `noise.nf_max_db` to at most 6.5 dB at every corner, from a
50 ohm source at 290 K. Attempt 4 keeps the gm-boosted core of attempt 3. It replaces the
budget's layout allowances by what the floorplan adds at each node, measured from the
project's own drawn devices and the kit's extraction coefficients (*Wiring of the drawn
rf_nfet*), and it searches again from six fixed seeds with that layout in the model.

The budget's figures come from the run that *Corner budget of the front end*, section 1,
names, `python3 -m aubra.sizing.budget --write -j 6`. The schematic's figures come from the
runs that *LNA core on its schematic*, section 1, names, at commit f919dcb. The capacitance
budgets of single nodes come from the runs that *Layout sensitivity of the LNA core*,
section 1, names, at commit 2d5da20, which holds the same sizing.

## 2. Search

Each seed searched in its own process and run folder with the same counts, 127654 sizings
each. The table gives each seed's best NF at ss_hot with the layout, and the rows that bind
at its optimum. Every seed holds every other target of the search.

| seed | NF at ss_hot, dB | rows that bind |
|---|---|---|
| 332, kept | 6.79 | P1dB, idd, headroom, gate margin, S21 ripple |
| 231 | 6.83 | P1dB, idd, headroom, gate margin, S21 ripple |
| 635 | 6.93 | highest S11, idd, headroom, gate margin, S21 ripple |
| 130 | 6.94 | P1dB, idd, headroom, gate margin |
| 433 | 7.01 | lowest S21, highest S11, P1dB, idd, headroom, gate margin, S21 ripple |
| 534 | 7.23 | P1dB, idd, headroom, gate margin, S21 ripple |

The six optima lie within 0.44 dB of one another. The verdict no longer rests on one seed.
Seed 130, the seed of attempts 2 and 3, now ranks fourth.

## 3. Best figure

The kept sizing reads the highest NF from 3.1 to 4.8 GHz given below.

| NF, dB | tt | ss_hot | ff_cold |
|---|---|---|---|
| schematic, noise bench | 4.92 | 6.11 | 4.40 |
| hand model of the schematic | 4.95 | 6.10 | 4.51 |
| corner budget, with the layout by node | 5.49 | 6.79 | 5.00 |

The best figure is **6.79 dB at ss_hot** in the budget, 0.29 dB over the limit. The row has
no route before layout. On its schematic the sizing reads 6.11 dB, and the hand model of the
schematic agrees with it within 0.01 dB at ss_hot, inside the 0.2 dB that the schematic page
holds it to. The layout takes 0.68 dB at ss_hot in the budget.

## 4. What each binding row costs

Each binding row of the kept sizing was loosened by one step and the sizing polished again.
The first line polishes again with every target held, so its change is polish alone. The
table gives the highest NF after each.

| row loosened | step | highest NF, dB | change, dB | change beyond polish alone, dB |
|---|---|---|---|---|
| none | none | 6.74 | -0.05 | 0 |
| P1dB | -1 dB | 6.77 | -0.02 | +0.03 |
| idd | +1 mA | 6.67 | -0.12 | -0.08 |
| headroom | -0.05 V | 6.74 | -0.05 | 0.00 |
| gate margin | -0.05 V | 6.72 | -0.07 | -0.02 |
| S21 ripple | +1 dB | 6.76 | -0.03 | +0.02 |

Only the supply current buys NF, 0.08 dB per mA. No single step reaches 6.5 dB. The 0.05 dB
of polish alone shows that the search leaves that much at its optimum.

## 5. Where the layout's share goes

The sensitivity page's change of NF at ss_hot per 10 fF at each node, times the budget's
layout capacitance there, estimates each node's share of the 0.68 dB. The estimate is linear
and adds one node at a time, and it covers about 0.54 dB. The largest shares are these.

| node | what the layout puts there | layout, fF | NF per 10 fF at ss_hot, dB | share, dB |
|---|---|---|---|---|
| gb | Cbi's bottom plate and the booster's gate wiring | 48.08 | 0.033 | 0.16 |
| pad | Cin's bottom plate | 47.22 | 0.025 | 0.12 |
| d1 | Cc1's bottom plate, M1's drain and the route | 9.23 | 0.074 | 0.07 |
| g2 | M2's gate wiring and the route | 6.06 | 0.075 | 0.05 |
| db | Cbo's bottom plate and the cascode's drain | 17.89 | 0.022 | 0.04 |
| xb | the booster's and its cascode's wiring | 42.46 | 0.008 | 0.03 |

The two input MiMs' bottom plates alone take about 0.2 dB. The search holds Cin at 5 pF.

## 6. What stays open

The row stays open on signoff's pending list until the extracted layout is measured. The
kept sizing also misses the p1db row on its schematic at ss_hot, -25.43 dBm against -25 dBm.
The budget predicts -24.00 dBm there because the layout lowers the gain. The next attempt is
the topology study within the reference's architecture, with the input MiMs' bottom plates
and Cin's value among its parameters. The records then go to the lock's `out_of_reach` for
the row.
