# Review table

One row per finding of the design review of the plan, and one per case of the second review of
the plan. Each row names the test or run that answers it and its result so far. "Predicted"
means hand analysis from the sizing module. Those figures come from the run named in *Corner
budget of the front end* (`python3 -m aubra.sizing.budget --write`, search seed 130, on device
tables made by `signoff sim` with signoff 1.6c). Nothing here is a sign-off: only a signoff run
that ends in SIGNOFF PASS is.

## Design review of the plan

| # | finding | test or run that answers it | result so far |
|---|---|---|---|
| 1 | A temperature-flat reference mirrored into every stage spreads the gain over corners | Sizing module: per-stage PTAT/CTAT weights, S21 at ss_hot and ff_cold and P1dB at ff_cold from one sizing (*Corner budget of the front end*, bias weights and predicted rows). Then `signoff sim` of the LNA schematic at all three corners. | Predicted with PTAT weights 1.14, 1.65 and 0.27 (input, stage 2, output stage). Lowest S21 in band: 15.42 / 14.98 / 14.39 dB at tt / ss_hot / ff_cold. Highest S21 at ff_cold: 16.06 dB. P1dB: -20.5 dBm at ff_cold, -23.8 dBm at ss_hot. The schematic run is not done yet: the LNA template is not built. |
| 2 | gm1 leaves the S11 window at ff_cold | Sizing module: S11 against gm at all three corners (*Corner budget of the front end*, S11 against gm). Then the sp bench at ff_cold. | Predicted upper gm edge of the -8 dB window: 32.5 / 28.3 / 34.4 mS. Chosen gm1: 23.1 / 20.2 / 27.8 mS. Highest S11 in band: -10.33 / -9.81 / -9.53 dB. The S11 optimum lies near 15-16 mS, not just above 20 mS: the body effect adds gmb (about 0.17 gm) to the input conductance. The hand optimum is checked against ngspice in `tests/test_sizing_cross.py`: 17.2 mS by hand against 18.4 mS simulated, on that test's stage at tt (tolerance 15 %). The sp bench is not built. |
| 3 | "One resistor family makes gm x R corner-free" holds only for sheet resistance | Passives bench through `signoff sim` (`signoff/devices.toml`, bench `passives`). Sizing-module test: one gain stage's gain at three corners against `signoff sim` within 1 dB (`tests/test_sizing_cross.py`). | In sign-off's models, res_xhigh_po has no temperature coefficient: R(125 C)/R(27 C) = 1.000 at tt. ngspice does not apply the tc1 of the model card to that family's body resistor, whose value is an expression. Its corner skew is +15 % at ss_hot and -15 % at ff_cold. res_high_po is 1.061x at 125 C and 1.199x at ss_hot. The sizing picks its loads in res_high_po with these factors. The gain test passes. Hand against ngspice at 4 GHz: 9.43 against 9.43 dB at tt, 9.21 against 9.25 dB at ss_hot, 9.31 against 9.30 dB at ff_cold. That is after the hand model of a gain stage gained the input device's gds and the cascode node's capacitance; without them it read 0.74 to 0.92 dB high. |
| 4 | The nfet current source at the input pushes NF past the limit at ss_hot | Sizing module: NF budget per term at ss_hot. Then the noise bench on the schematic at ss_hot, and the NF cross-check with trnoise. | Predicted NF at ss_hot 8.16 dB (input stage alone 6.93 dB), against a 6.5 dB limit. No sizing found reaches it: *Attempts on the nf row, attempt 1*. Shares of the noise factor at ss_hot: M1 1.91, following stages 1.61, Rl1 1.37, degenerated Mcs 0.67. The hand NF of the common-gate stage is checked against ngspice at tt in `tests/test_sizing_cross.py`: 5.48 dB by hand against 5.64 dB simulated at 4 GHz. The noise bench and the trnoise cross-check are not built. |
| 5 | The 575 fF input-capacitance allowance is about twice too generous | Sizing module: allowance at s1 and d1 per corner (*Corner budget of the front end*, input capacitance allowance). After layout, the extracted capacitance at s1 against it. | Predicted allowance at s1, beyond what the model holds: 188 / 132 / 167 fF. So the layout may add at most 132 fF at s1 (ss_hot). At d1, S11 sets no allowance up to 2 pF; the pole and S21 set it there. There is no layout of the LNA yet. |
| 6 | Corner runs outside signoff would load other models than sign-off's | `tests/test_corner_runs.py`: no deck or template loads a process section, and the device tables are made through `signoff sim`. | Passes in `make check`. `make characterise` is not built yet, so its calls are not tested. |
| 7 | The start-up rows pass a core that never starts | Planted fault `startup_device_removed` and bench tests with a zero-state waveform. | Not built: the start-up bench is still on `signoff/pending`. |
| 8 | CI will not end within 60 minutes | The first extracted sp and transient runs, timed at steps 3 and 8 of the order of work. The whole of `make check`, timed on every closing. | `.ci/run` on a clean clone took 49 s of `make check` on 8 cores (issue 2's closing run). No extracted sp or transient run exists yet. |
| 9 | CI order loses reports and the pending list | `tests/test_signoff_stage.py`: the sign-off stage of `make check` on a copy with one reference cell broken by `tests/faults/ring_too_close.patch`. | Passes: the exit is non-zero and `signoff/pending` is printed. |
| 10 | The PNP-ratio fault need not collapse the reference | Sizing module: iref at 1:1 at every corner for the chosen topology (*Corner budget of the front end*, planted faults). Then the fault `pnp_ratio_1to1` in `signoff/bias.toml`. | Predicted iref at 1:8: 50.0 / 43.5 / 58.4 uA. At 1:1: 29.5 / 19.8 / 39.7 uA. The fault should fail the iref row at tt and ss_hot, but not at ff_cold. The reference is 0.41 PTAT and 0.59 CTAT, both over res_xhigh_po. The fault is not built. |
| 11 | The input-width fault may not cross S11 | Sizing module: the prediction per corner (*Corner budget of the front end*, planted faults). Then the fault `input_width_halved` in `signoff/lna.toml`. | Predicted at half width, with the current held by Mcs: S11 improves at tt (-10.33 to -11.60 dB) and ff_cold (-9.53 to -12.20 dB), and worsens at ss_hot (-9.81 to -8.78 dB), but stays inside -8 dB at every corner. NF rises by 0.97 to 1.35 dB and crosses 6.5 dB at ff_cold (6.21 to 7.18 dB). But the nf row already fails at ss_hot, so the row cannot tell the fault apart. S21 falls by 1.16 to 1.92 dB and stays above 12 dB (13.06 dB at ss_hot). The S11 entry will be a listed miss, with both figures. No row that passes without the fault is predicted to fail with it, except nf at ff_cold. The fault is not built. |

## Second review of the plan

| # | case | test or run that answers it | result so far |
|---|---|---|---|
| 1 | Start-up was never tested at power-on with pd low. A core started from all nodes at 0 V is kicked by its pfets, so a start-up circuit that needs a pd edge would pass. | The start-up benches (LNA and bias) ramp vdd from 0 V with pd tied low, over 1 us and over 1 ms, and exit non-zero unless the current reaches its working value with no pd edge. Rows `lna:spec:startup_ramp` and `bias:spec:startup_ramp`. | Not built yet. The rule is in the start-up bench's row of `signoff/pending`, and both rows are on the list. |
| 2 | No binding row is held over mismatch. An offset in the PTAT core can move iref past its limit on about half the dice. | Binding rows over 30 fixed-seed mismatch samples, each at its corner of least margin in the corner budget: iref at ff_cold (58.4 uA against 62.5), S21 at ff_cold (14.39 dB against 12), S11 at ff_cold (-9.53 dB against -8). Rows `bias:spec:iref_mismatch`, `lna:spec:s21_mismatch`, `lna:spec:s11_mismatch`. | Not built yet; all three rows are on `signoff/pending`. The review's arithmetic holds: (kT/q) ln 8 at 125 C is 71.3 mV (the passives bench gives 73.1 mV), so a 5 mV offset moves the PTAT current by about 7 %. With the budget's reference, the same offset would move iref at ss_hot from 43.5 uA to about 41.8 uA (PTAT share 0.55). At ff_cold it would move iref from 58.4 uA to about 60.6 uA: 5 mV is 12 % of 41.7 mV, on a PTAT share of 0.32. |
