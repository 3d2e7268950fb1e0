* ==============================================================================
* tests/cases/wiring_extracted.spice
* Flat netlist of a ringed rf_nfet with wiring capacitors
* ==============================================================================
.subckt other_cell A B
C0 A B 1e-15
.ends other_cell
.subckt ringed_cell D G S VSS
X0 S G D VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
Cw0 D G 3.5e-15
Cw1 D S 2e-14
Cw2 S D 7.5f
Cw3 D VSS 1.1e-15
Cw4 G S 3.6e-15
Cw5 VSS G 4.9e-15
Cw6 S VSS 3.4e-15
.ends ringed_cell
