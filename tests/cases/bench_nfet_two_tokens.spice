* ==============================================================================
* tests/cases/bench_nfet_two_tokens.spice
* Bench cell with a device line of two tokens
* ==============================================================================
.subckt bench_nfet D G S VSS
X1 D G S VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=0.56 pd=4.28 as=0.56 ps=4.28
X2 sky130_fd_pr__nfet_01v8
.ends
