* ==============================================================================
* tests/cases/bench_nfet.spice
* Four unit fingers of nfet_01v8 for bench tests
* ==============================================================================
.subckt bench_nfet D G S VSS
X1 D G S VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=0.56 pd=4.28 as=0.56 ps=4.28
X2 D G S VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=0.56 pd=4.28 as=0.56 ps=4.28
X3 D G S VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=0.56 pd=4.28 as=0.56 ps=4.28
X4 D G S VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=0.56 pd=4.28 as=0.56 ps=4.28
.ends
