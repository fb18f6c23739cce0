ifx_gdimux2_1 S to X with A1 ideal and A1 shared on one sg13g2_inv_1, 1 and 8 cells, slow corner, schematic
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options seed=1
.temp 125
.param vsup=1.08 ramp=20p

.subckt ifx_gdimux2_1 X A0 A1 S VDD VSS
* inner node is xg because SPICE names ignore case and x would short it to X
XP0 S_n S VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN0 S_n S VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP1 xg S A0 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN1 xg S A1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 xg S_n A0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP2 xg S_n A1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XP3 x_n xg VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN3 x_n xg VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP4 X x_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN4 X x_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends ifx_gdimux2_1

* one mux, A1 ideal low, which also stands for eight on an ideal A1 because S is ideal
vdd vdd 0 {vsup}
vss vss 0 0
vs s 0 pulse(0 {vsup} 100p {ramp} {ramp} 1n 2n)
va1 a1_ideal 0 0
xideal x_ideal vdd a1_ideal s vdd vss ifx_gdimux2_1
xload_ideal z_ideal x_ideal vdd vss sg13g2_inv_1

* one mux, A1 from inv_1 held low
xsign_one sign_one vdd vdd vss sg13g2_inv_1
xone x_one vdd sign_one s vdd vss ifx_gdimux2_1
xload_one z_one x_one vdd vss sg13g2_inv_1

* eight muxes on one sign net, outputs each loaded by inv_1
xsign_eight sign_eight vdd vdd vss sg13g2_inv_1
xeight1 x_eight vdd sign_eight s vdd vss ifx_gdimux2_1
xload_eight1 z_eight1 x_eight vdd vss sg13g2_inv_1
xeight2 x_eight2 vdd sign_eight s vdd vss ifx_gdimux2_1
xload_eight2 z_eight2 x_eight2 vdd vss sg13g2_inv_1
xeight3 x_eight3 vdd sign_eight s vdd vss ifx_gdimux2_1
xload_eight3 z_eight3 x_eight3 vdd vss sg13g2_inv_1
xeight4 x_eight4 vdd sign_eight s vdd vss ifx_gdimux2_1
xload_eight4 z_eight4 x_eight4 vdd vss sg13g2_inv_1
xeight5 x_eight5 vdd sign_eight s vdd vss ifx_gdimux2_1
xload_eight5 z_eight5 x_eight5 vdd vss sg13g2_inv_1
xeight6 x_eight6 vdd sign_eight s vdd vss ifx_gdimux2_1
xload_eight6 z_eight6 x_eight6 vdd vss sg13g2_inv_1
xeight7 x_eight7 vdd sign_eight s vdd vss ifx_gdimux2_1
xload_eight7 z_eight7 x_eight7 vdd vss sg13g2_inv_1
xeight8 x_eight8 vdd sign_eight s vdd vss ifx_gdimux2_1
xload_eight8 z_eight8 x_eight8 vdd vss sg13g2_inv_1

.control
set num_threads=1
tran 0.5p 2.05n 0 2p

* S rise moves X from A0 (high) to A1 (low)
meas tran rise_ideal trig v(s) val=0.54 rise=1 targ v(x_ideal) val=0.54 fall=1
meas tran fall_ideal trig v(s) val=0.54 fall=1 targ v(x_ideal) val=0.54 rise=1
let ri = rise_ideal*1e12
let fi = fall_ideal*1e12
echo "gdimux2_ideal_s_rise_delay_ps = $&ri"
echo "gdimux2_ideal_s_fall_delay_ps = $&fi"

foreach count one eight
  meas tran rise_real trig v(s) val=0.54 rise=1 targ v(x_{$count}) val=0.54 fall=1
  meas tran fall_real trig v(s) val=0.54 fall=1 targ v(x_{$count}) val=0.54 rise=1
  meas tran sign_high max v(sign_{$count}) from=0 to=1.05e-9
  meas tran sign_fall_high max v(sign_{$count}) from=1.05e-9 to=2.05e-9
  meas tran sign_fall_low min v(sign_{$count}) from=1.05e-9 to=2.05e-9
  let rr = rise_real*1e12
  let fr = fall_real*1e12
  let rp = 100*(rise_real/rise_ideal - 1)
  let fp = 100*(fall_real/fall_ideal - 1)
  let sh = sign_high
  let fh = sign_fall_high
  let fl = sign_fall_low
  echo "gdimux2_{$count}_s_rise_real_delay_ps = $&rr"
  echo "gdimux2_{$count}_s_rise_penalty_pct = $&rp"
  echo "gdimux2_{$count}_s_rise_sign_excursion_v = $&sh"
  echo "gdimux2_{$count}_s_fall_real_delay_ps = $&fr"
  echo "gdimux2_{$count}_s_fall_penalty_pct = $&fp"
  echo "gdimux2_{$count}_s_fall_sign_max_v = $&fh"
  echo "gdimux2_{$count}_s_fall_sign_min_v = $&fl"
end
.endc
.end
