# Wiring of the drawn rf_nfet

## 1. The table

The corner budget takes what the layout adds at each node of the LNA core from the project's
own drawn devices, not from an allowance. `rf_nfet` is drawn in a p-tap ring at W 4 um per
finger, for each flavour and length that the sizing's search can choose, at 2, 8 and 32
fingers, and at each flavour, length and finger count that the chosen sizing uses. Sign-off's
extraction of each cell gives the capacitance between each pair of its ports, the ring and
substrate being vss, and the area and perimeter of its drain and source diffusion.

Every figure on this page comes from one run, `python3 -m aubra.layout.wiring --write -j 6`,
which wrote the wiring table `tests/cases/rf_nfet_wiring.csv` through `signoff extract` with
signoff 1.6c, unless a section names another run. The devices are drawn without dummies
(section 5).

## 2. Wiring by finger

Each pair is fitted by a least-squares line over 2, 8 and 32 fingers. The slope of each line,
in fF per finger, is given below. The standard and lvt flavours draw the same shapes and read
the same figures. At the table's points the lines lie within 2.33 % of the extraction, the
largest miss being drain to vss of the standard device at L 0.5 um and 2 fingers. The fit is
refused past 3 %.

| flavour, L | drain to source | drain to gate | gate to source | drain to vss | gate to vss | source to vss |
|---|---|---|---|---|---|---|
| standard or lvt, 0.15 um | 0.7827 | 0.1464 | 0.1464 | 0.0377 | 0.2042 | 0.0375 |
| standard or lvt, 0.25 um | 0.6388 | 0.1899 | 0.1899 | 0.0444 | 0.2434 | 0.0442 |
| standard, 0.5 um | 0.4368 | 0.2809 | 0.2809 | 0.0616 | 0.3414 | 0.0615 |
| standard, 1 um | 0.2712 | 0.4069 | 0.4069 | 0.0984 | 0.5374 | 0.0983 |

Each line's intercept is under 0.25 fF but for source to vss, which is about 1.64 fF at
every length. At L 0.15 um the drain to source coupling is the largest pair by far, 0.78 fF
per finger against 0.20 fF for gate to vss.

## 3. The chosen sizing's devices

The chosen sizing draws the devices below. The rows off the 2, 8 and 32 grid are extracted
and held against the line, not fitted. The table gives each device's drain to source and
gate to vss as extracted, and the largest miss of the line over the six pairs.

| device | flavour, L | fingers | drain to source, fF | gate to vss, fF | largest miss of the line |
|---|---|---|---|---|---|
| M1 | lvt, 0.15 um | 8 | 6.2504 | 1.7427 | on the grid |
| Mcs | standard, 0.15 um | 6 | 4.6851 | 1.3336 | 1.5 %, drain to vss |
| booster and its cascode | lvt, 0.15 um | 40 | 31.2964 | 8.2692 | 0.4 %, drain to vss |
| M2 | standard, 0.15 um | 12 | 9.3812 | 2.5597 | 1.3 %, drain to vss |
| M2's cascode | lvt, 0.15 um | 12 | 9.3812 | 2.5597 | 1.3 %, drain to vss |
| M3 | standard, 0.15 um | 20 | 15.6427 | 4.1918 | 0.6 %, drain to vss |
| M3's cascode | lvt, 0.15 um | 20 | 15.6427 | 4.1918 | 0.6 %, drain to vss |

The budget places each pair on the chain's nodes by the device's terminals. A gate or source
on an AC ground puts its pair on vss. M1's drain to source lands between d1 and s1, 6.25 fF
at its 8 fingers.

## 4. Drain to source coupling of the input device

The 24-finger reference `ref_rf_nfet_input` as first drawn extracted 27.55 fF between drain
and source (`signoff extract signoff/primitives.toml ref_rf_nfet_input` at commit c4d18a7).
On the common-gate input this couples d1 to s1. The drain's via1 and metal2 then ran over the
source strap's. The redrawn `rf_nfet` keeps the drain's via1 and metal2 off the source strap,
and the same reference extracts 18.82 fF (the same command on the drawing of commit 7745df8,
which later commits leave unchanged). Per finger the coupling falls from 1.148 to 0.784 fF.
M1's 8 fingers extract 6.25 fF (section 3). At the old drawing's 1.148 fF per finger they
would have held about 9.2 fF, a figure scaled from the reference and not extracted. The reference cells stay DRC and LVS clean
through sign-off's primitives configuration.

## 5. Dummies

The core's devices are drawn without dummies. Sign-off's extraction gives the node of a
shorted dummy its whole diffusion area a second time. The 24-finger reference, with one dummy
at each end, holds 16.88 um^2 of drawn source diffusion and extracts 32.04 um^2. The 8-finger
lvt reference `ref_rf_nfet_lvt`, with a dummy at each end, holds 7.92 um^2 and extracts
14.12 um^2. Both come from `signoff extract signoff/primitives.toml CELL` on the drawing of
commit 7745df8. Without
dummies the extraction and the drawing agree within 1 % on every row of the table. This
stays open as a fault of the extraction on sign-off's list of open items.

## 6. Coefficients of the kit's technology file

The MiM bottom plates, the routes and the route check take each layer's capacitance per area
and per edge from the extraction section (`extract`, style ngspice, the nominal variants) of
*SkyWater SKY130: Open Source rules and DRC*, the kit's Magic technology file, version
1.0.493. These are the
coefficients that sign-off's extraction uses. The table gives those the budget reads.

| layer | over | per area, aF/um^2 | per edge, aF/um |
|---|---|---|---|
| metal1 | substrate | 25.78 | 40.57 |
| metal2 | substrate | 17.5 | 37.76 |
| metal3 | substrate | 12.37 | 40.99 |
| metal3 | metal1 | 34.54 | 54.81 |

A plain route checks them against sign-off's extraction. A strip 50 um long and 1 um wide
leaves the ringed 2-finger device's source strap, and its added capacitance from source to
vss is compared with the coefficients' figure. The check refuses a miss past 15 %.

| strip | extracted, fF | from the coefficients, fF | miss |
|---|---|---|---|
| metal3 | 4.853 | 4.758 | +2.0 % |
| metal1 | 5.487 | 5.387 | +1.9 % |

By these coefficients the hand model gives each MiM's metal3 bottom plate on substrate,
each unit on a plate of its own, 9.93 fF per pF for a 1 pF array and 9.09 fF per pF for the
5 pF Cin, whose plate *Corner budget of the front end*, section 8, gives as 45.43 fF. The poly resistors' body
capacitance is the kit model's own, which sign-off's model header loads, and the hand model
takes it at the corner's cap skew. At typical that model's 106 aF/um^2 of body lies within
0.2 % of the technology file's 106.13 aF/um^2 for poly on substrate.

## 7. What is not checked

The routes are estimates from the floorplan of the core, not extractions. Their lengths and
widths are given in *Corner budget of the front end*. No reference cell holds a MiM array or
a poly resistor yet, so the bottom plate and the resistor bodies are not checked against
sign-off's extraction. The layout of `lna` is held to these figures, and to *Layout
sensitivity of the LNA core*, once it is drawn.
