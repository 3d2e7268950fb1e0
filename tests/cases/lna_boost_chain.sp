* lna_boost_chain
* ==============================================================================
* tests/cases/lna_boost_chain.sp
* Whole boosted LNA chain against the hand model
* ==============================================================================

* ------------------------------------------------------------------------------
* Sizing
* ------------------------------------------------------------------------------
* Name each value as the sizing's field: the test builds the hand model's sizing from these
* Leave out each stage's current: signoff sets i1_a, i2_a, i3_a and ib_a per corner, and a
* .param here would override it
.param m1_fingers  = 8
.param m1_l_um     = 0.15
.param m1_pullup   = 0
.param rl1_ohm     = 446.975
.param mcs_l_um    = 0.15
.param mcs_fingers = 6
.param rdeg_ohm    = 103.488
.param vds_cs_v    = 0.432441
.param cin_f       = 5e-12
.param mb_fingers  = 40
.param rlb_ohm     = 109.082
.param vxb_v       = 0.485949
.param cbi_f       = 3.58539e-12
.param cbo_f       = 7.09259e-13
.param rbg_ohm     = 6113.94
.param m2_fingers  = 12
.param rl2_ohm     = 101.639
.param m3_fingers  = 20
.param rl3_ohm     = 125.625
.param rb_ohm      = 20000
.param cc_f        = 5.17423e-13
.param cout_f      = 1.00582e-12
.param vx_v        = 0.502474
* the bias block's PTAT weights, which the corners' currents follow
.param mix1        = 0.55714
.param mixb        = 1.90715
.param mix2        = 0.310126
.param mix3        = 0.700267

* ------------------------------------------------------------------------------
* Parts
* ------------------------------------------------------------------------------
.param finger_um          = 4
* Take the device table's diffusion by finger as the reference that the drawn diffusion
* exceeds: half of a 0.28 um strip shared with the next gate
.param diffusion_um2      = 0.56
* Give each device its drawn drain and source over its fingers: rf_nfet's end fingers
* hold more diffusion than the device table's share
.param m1_ad_um2          = 0.56
.param m1_as_um2          = 0.71
.param m1_pd_um           = 4.28
.param m1_ps_um           = 5.355
.param mcs_ad_um2         = 0.56
.param mcs_as_um2         = 0.76
.param mcs_pd_um          = 4.28
.param mcs_ps_um          = 5.71333
.param mb_ad_um2          = 0.56
.param mb_as_um2          = 0.59
.param mb_pd_um           = 4.28
.param mb_ps_um           = 4.495
.param mbc_ad_um2         = 0.56
.param mbc_as_um2         = 0.59
.param mbc_pd_um          = 4.28
.param mbc_ps_um          = 4.495
.param m2_ad_um2          = 0.56
.param m2_as_um2          = 0.66
.param m2_pd_um           = 4.28
.param m2_ps_um           = 4.99667
.param m2c_ad_um2         = 0.56
.param m2c_as_um2         = 0.66
.param m2c_pd_um          = 4.28
.param m2c_ps_um          = 4.99667
.param m3_ad_um2          = 0.56
.param m3_as_um2          = 0.62
.param m3_pd_um           = 4.28
.param m3_ps_um           = 4.71
.param m3c_ad_um2         = 0.56
.param m3c_as_um2         = 0.62
.param m3c_pd_um          = 4.28
.param m3c_ps_um          = 4.71
* Layout capacitance by node: the chosen sizing's floorplan, to vss and between nodes
.param layout_pad_f       = 4.72161e-14
.param layout_s1_f        = 8.59069e-15
.param layout_cs_f        = 3.16812e-15
.param layout_g1_f        = 4.52934e-15
.param layout_gb_f        = 4.80827e-14
.param layout_xb_f        = 4.24613e-14
.param layout_db_f        = 1.78873e-14
.param layout_d1_f        = 9.23188e-15
.param layout_g2_f        = 6.06292e-15
.param layout_x2_f        = 1.43416e-14
.param layout_d2_f        = 1.1088e-14
.param layout_g3_f        = 8.86763e-15
.param layout_x3_f        = 2.23758e-14
.param layout_d3_f        = 6.65764e-15
.param layout_out_f       = 1.10482e-14
.param layout_s1_cs_f     = 4.68504e-15
.param layout_s1_g1_f     = 1.06144e-15
.param layout_s1_d1_f     = 6.25041e-15
.param layout_g1_d1_f     = 1.11979e-15
.param layout_gb_xb_f     = 5.80501e-15
.param layout_xb_db_f     = 3.12964e-14
.param layout_g2_x2_f     = 1.70544e-15
.param layout_x2_d2_f     = 9.38116e-15
.param layout_g3_x3_f     = 2.87675e-15
.param layout_x3_d3_f     = 1.56427e-14
.param pad_f              = 100f
.param source_ohm         = 50
* Take each family's head and sheet at tt, 27 C, W 1.41 um from the passives table
.param resistor_w_um      = 1.41
.param high_po_head_ohm   = 277.890
.param high_po_sheet_ohm  = 324.733
.param xhigh_po_head_ohm  = 29.050
.param xhigh_po_sheet_ohm = 2083.34
* Split each load into legs of at least about 1 um: one leg's heads alone are about 280 ohm
.param rl1_legs           = 2
.param rdeg_legs          = 5
.param rlb_legs           = 5
.param rl2_legs           = 6
.param rl3_legs           = 5
.param rb_legs            = 1
.param rbg_legs           = 1
.param rl1_leg_um         = {(rl1_ohm * rl1_legs - high_po_head_ohm) * resistor_w_um / high_po_sheet_ohm}
.param rdeg_leg_um        = {(rdeg_ohm * rdeg_legs - high_po_head_ohm) * resistor_w_um / high_po_sheet_ohm}
.param rlb_leg_um         = {(rlb_ohm * rlb_legs - high_po_head_ohm) * resistor_w_um / high_po_sheet_ohm}
.param rl2_leg_um         = {(rl2_ohm * rl2_legs - high_po_head_ohm) * resistor_w_um / high_po_sheet_ohm}
.param rl3_leg_um         = {(rl3_ohm * rl3_legs - high_po_head_ohm) * resistor_w_um / high_po_sheet_ohm}
.param rb_leg_um          = {(rb_ohm * rb_legs - xhigh_po_head_ohm) * resistor_w_um / xhigh_po_sheet_ohm}
.param rbg_leg_um         = {(rbg_ohm * rbg_legs - xhigh_po_head_ohm) * resistor_w_um / xhigh_po_sheet_ohm}
* Start each search near this sizing's tt gate voltages: from far starts the searches need
* more rounds to hold the currents to 1 %
.param vg1_start          = 1.30
.param vgcs_start         = 1.02
.param vgb_start          = 0.74
.param vcb_start          = 1.20
.param vg2_start          = 0.90
.param vc2_start          = 1.34
.param vg3_start          = 0.92
.param vc3_start          = 1.39

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* 50 ohm source, pad and Cin
Rsrc src pad {source_ohm}
Cpad pad 0 {pad_f}
Cin pad s1 {cin_f}
* Mcs at s1, degenerated by Rdeg: it stands in for a source inductor
XMcs s1 gcs ncs 0 sky130_fd_pr__nfet_01v8 L={mcs_l_um} W={finger_um} nf=1 ad={mcs_ad_um2} as={mcs_as_um2} pd={mcs_pd_um} ps={mcs_ps_um} m={mcs_fingers}
Vics ncs nr dc 0
XRdeg nr 0 0 sky130_fd_pr__res_high_po w={resistor_w_um} l={rdeg_leg_um} m={rdeg_legs}
* M1 in common gate, its gate from vb_cg through Rbg, Rl1 to vdd
XM1 d1 g1 s1 0 sky130_fd_pr__nfet_01v8_lvt L={m1_l_um} W={finger_um} nf=1 ad={m1_ad_um2} as={m1_as_um2} pd={m1_pd_um} ps={m1_ps_um} m={m1_fingers}
XRbg g1 vb_cg 0 sky130_fd_pr__res_xhigh_po w={resistor_w_um} l={rbg_leg_um} m={rbg_legs}
Vid1 nl1 d1 dc 0
XRl1 vdd nl1 0 sky130_fd_pr__res_high_po w={resistor_w_um} l={rl1_leg_um} m={rl1_legs}

* ------------------------------------------------------------------------------
* Booster
* ------------------------------------------------------------------------------
* Cbi from s1 to the booster's gate, Rbb to its gate bias
Cbi s1 gb {cbi_f}
XRbb gb vbb 0 sky130_fd_pr__res_xhigh_po w={resistor_w_um} l={rb_leg_um} m={rb_legs}
XMb xb gb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W={finger_um} nf=1 ad={mb_ad_um2} as={mb_as_um2} pd={mb_pd_um} ps={mb_ps_um} m={mb_fingers}
XMbc db vcb xb 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W={finger_um} nf=1 ad={mbc_ad_um2} as={mbc_as_um2} pd={mbc_pd_um} ps={mbc_ps_um} m={mb_fingers}
Vidb nlb db dc 0
XRlb vdd nlb 0 sky130_fd_pr__res_high_po w={resistor_w_um} l={rlb_leg_um} m={rlb_legs}
* Cbo from the booster's drain to M1's gate
Cbo db g1 {cbo_f}

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------
Cc1 d1 g2 {cc_f}
XRb2 g2 gb2 0 sky130_fd_pr__res_xhigh_po w={resistor_w_um} l={rb_leg_um} m={rb_legs}
XM2 x2 g2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={finger_um} nf=1 ad={m2_ad_um2} as={m2_as_um2} pd={m2_pd_um} ps={m2_ps_um} m={m2_fingers}
XM2c d2 vc2 x2 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W={finger_um} nf=1 ad={m2c_ad_um2} as={m2c_as_um2} pd={m2c_pd_um} ps={m2c_ps_um} m={m2_fingers}
Vid2 nl2 d2 dc 0
XRl2 vdd nl2 0 sky130_fd_pr__res_high_po w={resistor_w_um} l={rl2_leg_um} m={rl2_legs}

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
Cc2 d2 g3 {cc_f}
XRb3 g3 gb3 0 sky130_fd_pr__res_xhigh_po w={resistor_w_um} l={rb_leg_um} m={rb_legs}
XM3 x3 g3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={finger_um} nf=1 ad={m3_ad_um2} as={m3_as_um2} pd={m3_pd_um} ps={m3_ps_um} m={m3_fingers}
XM3c d3 vc3 x3 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W={finger_um} nf=1 ad={m3c_ad_um2} as={m3c_as_um2} pd={m3c_pd_um} ps={m3c_ps_um} m={m3_fingers}
Vid3 nl3 d3 dc 0
XRl3 vdd nl3 0 sky130_fd_pr__res_high_po w={resistor_w_um} l={rl3_leg_um} m={rl3_legs}
* Cout, the pad and the 50 ohm port
Cout d3 out {cout_f}
Cpad_out out 0 {pad_f}
* Keep the port's noise out: the noise figure counts the amplifier's own
Rport out 0 {source_ohm} noisy=0

* ------------------------------------------------------------------------------
* Layout
* ------------------------------------------------------------------------------
Clayout_pad pad 0 {layout_pad_f}
Clayout_s1 s1 0 {layout_s1_f}
Clayout_cs ncs 0 {layout_cs_f}
Clayout_g1 g1 0 {layout_g1_f}
Clayout_gb gb 0 {layout_gb_f}
Clayout_xb xb 0 {layout_xb_f}
Clayout_db db 0 {layout_db_f}
Clayout_d1 d1 0 {layout_d1_f}
Clayout_g2 g2 0 {layout_g2_f}
Clayout_x2 x2 0 {layout_x2_f}
Clayout_d2 d2 0 {layout_d2_f}
Clayout_g3 g3 0 {layout_g3_f}
Clayout_x3 x3 0 {layout_x3_f}
Clayout_d3 d3 0 {layout_d3_f}
Clayout_out out 0 {layout_out_f}
Clayout_s1_cs s1 ncs {layout_s1_cs_f}
Clayout_s1_g1 s1 g1 {layout_s1_g1_f}
Clayout_s1_d1 s1 d1 {layout_s1_d1_f}
Clayout_g1_d1 g1 d1 {layout_g1_d1_f}
Clayout_gb_xb gb xb {layout_gb_xb_f}
Clayout_xb_db xb db {layout_xb_db_f}
Clayout_g2_x2 g2 x2 {layout_g2_x2_f}
Clayout_x2_d2 x2 d2 {layout_x2_d2_f}
Clayout_g3_x3 g3 x3 {layout_g3_x3_f}
Clayout_x3_d3 x3 d3 {layout_x3_d3_f}

* ------------------------------------------------------------------------------
* Resistance probes
* ------------------------------------------------------------------------------
* Rb, Rbb and Rbg carry no DC in the chain: read a copy of each at 10 uA
XRb_probe nrb 0 0 sky130_fd_pr__res_xhigh_po w={resistor_w_um} l={rb_leg_um} m={rb_legs}
Irb_probe 0 nrb dc 10u
XRbg_probe nrbg 0 0 sky130_fd_pr__res_xhigh_po w={resistor_w_um} l={rbg_leg_um} m={rbg_legs}
Irbg_probe 0 nrbg dc 10u

* Hold a library cell, as signoff asks: it idles with every pin at 0 V
Xcell 0 0 0 0 ref_rf_nfet_input

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
Vdd vdd 0 dc {vdd}
Vsrc src 0 dc 0 ac 1
* 1 A into s1 for its impedance, switched on after the noise run
Is1 0 s1 dc 0 ac 0
* A pulled-up M1 takes its gate at vdd, and its search is skipped
Vb_cg vb_cg 0 dc {m1_pullup > 0.5 ? vdd : vg1_start}
Vgcs gcs 0 dc {vgcs_start}
Vgb vbb 0 dc {vgb_start}
Vcb vcb 0 dc {vcb_start}
Vg2 gb2 0 dc {vg2_start}
Vc2 vc2 0 dc {vc2_start}
Vg3 gb3 0 dc {vg3_start}
Vc3 vc3 0 dc {vc3_start}
* the searches' targets as node voltages (1 V per A, 1 V per V), temperature in K
Vi1_set i1_set 0 dc {i1_a}
Vib_set ib_set 0 dc {ib_a}
Vi2_set i2_set 0 dc {i2_a}
Vi3_set i3_set 0 dc {i3_a}
Vvds_set vds_set 0 dc {vds_cs_v}
Vvxb_set vxb_set 0 dc {vxb_v}
Vvx_set vx_set 0 dc {vx_v}
Vpullup pullup 0 dc {m1_pullup}
Btemp temp_k 0 v = temper + 273.15

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
.control
set num_threads=1
op
if v(pullup) > 0.5
  set m1_search = 0
else
  set m1_search = 1
end
* bias search, three rounds of a 20 mV then a 1 mV sweep
* Expect gmin stepping at each DC point, about 30 s a corner: the lvt devices need it
* Set each stage's current first, then its Vds or cascode node: the node moves with the
* current far more than the current with the node
repeat 3
  dc vgcs 0.4 1.6 20m
  let i_err = i(vics) - v(i1_set)
  meas dc vgcs_near find v(gcs) when i_err=0
  let vgcs_lo = vgcs_near - 20m
  let vgcs_hi = vgcs_near + 20m
  dc vgcs $&vgcs_lo $&vgcs_hi 1m
  let i_err = i(vics) - v(i1_set)
  meas dc vgcs_found find v(gcs) when i_err=0
  alter vgcs dc = $&vgcs_found
  if $m1_search = 1
    dc vb_cg 0.8 2.4 20m
    let vds_err = v(s1) - v(ncs) - v(vds_set)
    meas dc vg1_near find v(vb_cg) when vds_err=0
    let vg1_lo = vg1_near - 20m
    let vg1_hi = vg1_near + 20m
    dc vb_cg $&vg1_lo $&vg1_hi 1m
    let vds_err = v(s1) - v(ncs) - v(vds_set)
    meas dc vg1_found find v(vb_cg) when vds_err=0
    alter vb_cg dc = $&vg1_found
  end
  dc vgb 0.3 1.3 20m
  let i_err = i(vidb) - v(ib_set)
  meas dc vgb_near find v(vbb) when i_err=0
  let vgb_lo = vgb_near - 20m
  let vgb_hi = vgb_near + 20m
  dc vgb $&vgb_lo $&vgb_hi 1m
  let i_err = i(vidb) - v(ib_set)
  meas dc vgb_found find v(vbb) when i_err=0
  alter vgb dc = $&vgb_found
  dc vcb 0.8 2.4 20m
  let vxb_err = v(xb) - v(vxb_set)
  meas dc vcb_near find v(vcb) when vxb_err=0
  let vcb_lo = vcb_near - 20m
  let vcb_hi = vcb_near + 20m
  dc vcb $&vcb_lo $&vcb_hi 1m
  let vxb_err = v(xb) - v(vxb_set)
  meas dc vcb_found find v(vcb) when vxb_err=0
  alter vcb dc = $&vcb_found
  dc vg2 0.3 1.3 20m
  let i_err = i(vid2) - v(i2_set)
  meas dc vg2_near find v(gb2) when i_err=0
  let vg2_lo = vg2_near - 20m
  let vg2_hi = vg2_near + 20m
  dc vg2 $&vg2_lo $&vg2_hi 1m
  let i_err = i(vid2) - v(i2_set)
  meas dc vg2_found find v(gb2) when i_err=0
  alter vg2 dc = $&vg2_found
  dc vc2 0.8 2.4 20m
  let vx_err = v(x2) - v(vx_set)
  meas dc vc2_near find v(vc2) when vx_err=0
  let vc2_lo = vc2_near - 20m
  let vc2_hi = vc2_near + 20m
  dc vc2 $&vc2_lo $&vc2_hi 1m
  let vx_err = v(x2) - v(vx_set)
  meas dc vc2_found find v(vc2) when vx_err=0
  alter vc2 dc = $&vc2_found
  dc vg3 0.3 1.3 20m
  let i_err = i(vid3) - v(i3_set)
  meas dc vg3_near find v(gb3) when i_err=0
  let vg3_lo = vg3_near - 20m
  let vg3_hi = vg3_near + 20m
  dc vg3 $&vg3_lo $&vg3_hi 1m
  let i_err = i(vid3) - v(i3_set)
  meas dc vg3_found find v(gb3) when i_err=0
  alter vg3 dc = $&vg3_found
  dc vc3 0.8 2.4 20m
  let vx_err = v(x3) - v(vx_set)
  meas dc vc3_near find v(vc3) when vx_err=0
  let vc3_lo = vc3_near - 20m
  let vc3_hi = vc3_near + 20m
  dc vc3 $&vc3_lo $&vc3_hi 1m
  let vx_err = v(x3) - v(vx_set)
  meas dc vc3_found find v(vc3) when vx_err=0
  alter vc3 dc = $&vc3_found
end
* operating point
op
let id1_a = i(vid1)
let id_cs_a = i(vics)
let ib_a = i(vidb)
let id2_a = i(vid2)
let id3_a = i(vid3)
let vs1_v = v(s1)
let vs_cs_v = v(ncs)
let vd1_v = v(d1)
let vxb_v = v(xb)
let vdb_v = v(db)
let vx2_v = v(x2)
let vd2_v = v(d2)
let vx3_v = v(x3)
let vd3_v = v(d3)
let vg1_v = v(g1)
let vgcs_v = v(gcs)
let vgb_v = v(gb)
let vcb_v = v(vcb)
let vg2_v = v(g2)
let vc2_v = v(vc2)
let vg3_v = v(g3)
let vc3_v = v(vc3)
let r_rl1_ohm = (v(vdd) - v(nl1)) / i(vid1)
let r_rdeg_ohm = v(nr) / i(vics)
let r_rlb_ohm = (v(vdd) - v(nlb)) / i(vidb)
let r_rl2_ohm = (v(vdd) - v(nl2)) / i(vid2)
let r_rl3_ohm = (v(vdd) - v(nl3)) / i(vid3)
let r_rb_ohm = v(nrb) / 10u
let r_rbg_ohm = v(nrbg) / 10u
set temp_op_k = $&v(temp_k)
echo "id1_a = $&id1_a"
echo "id_cs_a = $&id_cs_a"
echo "ib_a = $&ib_a"
echo "id2_a = $&id2_a"
echo "id3_a = $&id3_a"
echo "vs1_v = $&vs1_v"
echo "vs_cs_v = $&vs_cs_v"
echo "vd1_v = $&vd1_v"
echo "vxb_v = $&vxb_v"
echo "vdb_v = $&vdb_v"
echo "vx2_v = $&vx2_v"
echo "vd2_v = $&vd2_v"
echo "vx3_v = $&vx3_v"
echo "vd3_v = $&vd3_v"
echo "vg1_v = $&vg1_v"
echo "vgcs_v = $&vgcs_v"
echo "vgb_v = $&vgb_v"
echo "vcb_v = $&vcb_v"
echo "vg2_v = $&vg2_v"
echo "vc2_v = $&vc2_v"
echo "vg3_v = $&vg3_v"
echo "vc3_v = $&vc3_v"
echo "r_rl1_ohm = $&r_rl1_ohm"
echo "r_rdeg_ohm = $&r_rdeg_ohm"
echo "r_rlb_ohm = $&r_rlb_ohm"
echo "r_rl2_ohm = $&r_rl2_ohm"
echo "r_rl3_ohm = $&r_rl3_ohm"
echo "r_rb_ohm = $&r_rb_ohm"
echo "r_rbg_ohm = $&r_rbg_ohm"
echo "temp_k = $temp_op_k"
* S21 and S11 on 18 points in band, 1 V EMF behind 50 ohm into a 50 ohm port
* Take 4 GHz as the band's tenth point, not by interpolation: the phase may wrap beside it
ac lin 18 3.1e9 4.8e9
let s21 = 2 * v(out)
let s21_db = db(s21)
let s11_db = db(2 * v(pad) - 1)
let f_4g_hz = real(frequency[9])
let s21_4g_db = s21_db[9]
let s21_4g_deg = ph(s21[9]) * 180 / pi
meas ac s21_min_db min s21_db
meas ac s11_max_db max s11_db
echo "f_4g_hz = $&f_4g_hz"
echo "s21_4g_db = $&s21_4g_db"
echo "s21_4g_deg = $&s21_4g_deg"
echo "s21_min_db = $&s21_min_db"
echo "s11_max_db = $&s11_max_db"
* NF at 4 GHz from a 290 K source
* Swap the source's 4kT Rs at the corner's temperature for 4kT0 Rs in inoise^2: the
* noise figure's source is at 290 K, F = (S - 4kT Rs + 4kT0 Rs) / (4kT0 Rs)
noise v(out) vsrc lin 1 4e9 4e9
let s_emf = inoise_spectrum^2
let s_src_t = 4 * boltz * $temp_op_k * @rsrc[resistance]
let s_src_t0 = 4 * boltz * 290 * @rsrc[resistance]
let f_4g = (s_emf - s_src_t + s_src_t0) / s_src_t0
let nf_4g_db = 10 * log10(f_4g)
echo "nf_4g_db = $&nf_4g_db"
* impedance at s1 at 4 GHz, the source quiet and 1 A into s1
alter @vsrc[acmag] = 0
alter @is1[acmag] = 1
ac lin 1 4e9 4e9
let f_zs1_hz = real(frequency)
let zs1 = v(s1)
let zs1_re_ohm = real(zs1)
let zs1_im_ohm = imag(zs1)
echo "f_zs1_hz = $&f_zs1_hz"
echo "zs1_re_ohm = $&zs1_re_ohm"
echo "zs1_im_ohm = $&zs1_im_ohm"
quit
.endc
.end
