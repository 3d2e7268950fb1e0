* ==============================================================================
* tests/cases/bias_block.spice
* A small bias block for the netlist readers
* ==============================================================================
.subckt bias_reference vdd vss pd pdb vptat vctat vsink
Xmptat_a ptat_a vptat vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.0 W=8.0 nf=1 ad=1.12 as=1.12 pd=8.28 ps=8.28 mult=16 m=16
Xmctat_ground vsink vsink vss vss sky130_fd_pr__nfet_01v8 L=4.0 W=2.0 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28 mult=16 m=16
Xrptat ptat_r ptat_en vss sky130_fd_pr__res_xhigh_po w=0.35 l=10.0000 mult=8 m=8
.ends bias_reference

.subckt bias vdd vss pd g0 g1 g2 ibias_input ibias_source ibias_booster ibias_cascode ibias_stage2 ibias_output iref
Xreference vdd vss pd pdb vptat vctat vsink bias_reference
Xminvp_pd pdb pd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.0 nf=1 mult=1 m=1
Xmibias_input_ptat ibias_input vptat vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.0 W=8.0 nf=1 mult=24 m=24
Xmibias_input_ctat ibias_input vctat vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.0 W=8.0 nf=1 mult=17 m=17
Xmibias_source_ptat ibias_source vptat vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.0 W=8.0 nf=1 mult=88 m=88
Xmibias_booster_sink ibias_booster vsink vss vss sky130_fd_pr__nfet_01v8 L=4.0 W=2.0 nf=1 mult=63 m=63
Xmibias_cascode_ptat ibias_cascode vptat vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.0 W=8.0 nf=1 mult=24 m=24
Xmibias_stage2_ptat_base ibias_stage2 vptat vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.0 W=8.0 nf=1 mult=36 m=36
Xmibias_stage2_ptat_g0 ibias_stage2_g0 vptat vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.0 W=8.0 nf=1 mult=5 m=5
Xmibias_output_ctat_base ibias_output vctat vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.0 W=8.0 nf=1 mult=17 m=17
Xmiref_ptat iref vptat vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.0 W=8.0 nf=1 mult=14 m=14
Xmword_ibias_stage2_g0 ibias_stage2 g0b ibias_stage2_g0 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5.0 nf=1 mult=4 m=4
.ends bias
