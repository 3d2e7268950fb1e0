# ==============================================================================
# tests/cases/chosen_no_comment.toml
# Chosen sizing without its generated-file line
# ==============================================================================
# currents in A, resistors in ohms at tt, capacitors in F, mixes as PTAT weights
[lna]
cascode_flavour = "standard"
rbg_ohm         = 20000.0
cbo_f           = 2e-12
cbi_f           = 1e-12
booster_flavour = "standard"
vxb_v           = 0.45
rlb_ohm         = 200.0
mixb            = 1.0
ib_a            = 0.004
mb_fingers      = 40
m1_flavour      = "standard"
m1_l_um         = 0.15
topology        = "boosted"
m1_fingers      = 36
i1_a            = 0.001441840273865068
mix1            = 2.0
rl1_ohm         = 196.99804361034558
rl1_family      = "high_po"
mcs_l_um        = 0.15
mcs_fingers     = 16
rdeg_ohm        = 142.7639284407992
rdeg_family     = "high_po"
vds_cs_v        = 0.25
m1_gate         = "mirror"
cin_f           = 5e-12
m2_fingers      = 28
i2_a            = 0.0027312696683744813
mix2            = 1.6001944192296673
rl2_ohm         = 125.17708699825867
m3_fingers      = 27
i3_a            = 0.007167019409978612
mix3            = 0.41605869863630085
rl3_ohm         = 82.54109847285059
load_family     = "high_po"
rb_ohm          = 20000.0
rb_family       = "xhigh_po"
cc_f            = 2e-12
cout_f          = 5e-12
vx_v            = 0.3864696916266999
i_bias_a        = 0.0005
