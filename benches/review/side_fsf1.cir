ifx_fsf1_1 B to Y with A ideal and A driven by sg13g2_inv_1, slow corner, schematic
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/fsf1_1.cir
.options seed=1
.temp 125
.param vsup=1.08 ramp=20p

vdd vdd 0 {vsup}
vss vss 0 0
vb b 0 pulse(0 {vsup} 100p {ramp} {ramp} 1n 2n)

* A ideal, Y loaded by inv_1
va a_ideal 0 0
xideal_inv1 y_ideal_inv1 a_ideal b vdd vss ifx_fsf1_1
xload_ideal z_ideal y_ideal_inv1 vdd vss sg13g2_inv_1

* A from inv_1 held low with one inv_1 fanout, Y loaded by inv_1
xdriver_inv1 a_inv1 vdd vdd vss sg13g2_inv_1
xfanout_inv1 z_fanout_inv1 a_inv1 vdd vss sg13g2_inv_1
xreal_inv1 y_real_inv1 a_inv1 b vdd vss ifx_fsf1_1
xload_real z_real y_real_inv1 vdd vss sg13g2_inv_1

* the same pair with Y unloaded
xideal_open y_ideal_open a_ideal b vdd vss ifx_fsf1_1
xdriver_open a_open vdd vdd vss sg13g2_inv_1
xfanout_open z_fanout_open a_open vdd vss sg13g2_inv_1
xreal_open y_real_open a_open b vdd vss ifx_fsf1_1

.control
set num_threads=1

* ramp is the 0-100 % time, and 33.33 ps is a 20 ps 20-80 slew divided by 0.6
foreach ramp_ps 20 33.33
  if $ramp_ps = 20
    set tag = ramp20
  else
    set tag = slew20
  end
  alterparam ramp={$ramp_ps}p
  reset
  tran 0.5p 2.05n 0 2p

  foreach load inv1 open
    meas tran rise_ideal trig v(b) val=0.54 rise=1 targ v(y_ideal_{$load}) val=0.54 rise=1
    meas tran rise_real trig v(b) val=0.54 rise=1 targ v(y_real_{$load}) val=0.54 rise=1
    meas tran fall_ideal trig v(b) val=0.54 fall=1 targ v(y_ideal_{$load}) val=0.54 fall=1
    meas tran fall_real trig v(b) val=0.54 fall=1 targ v(y_real_{$load}) val=0.54 fall=1
    meas tran a_high max v(a_{$load}) from=0 to=1.05e-9
    meas tran a_low min v(a_{$load}) from=1.05e-9 to=2.05e-9

    let ri = rise_ideal*1e12
    let rr = rise_real*1e12
    let rp = 100*(rise_real/rise_ideal - 1)
    let fi = fall_ideal*1e12
    let fr = fall_real*1e12
    let fp = 100*(fall_real/fall_ideal - 1)
    let ah = a_high
    let al = a_low
    echo "fsf1_{$tag}_{$load}_b_rise_ideal_delay_ps = $&ri"
    echo "fsf1_{$tag}_{$load}_b_rise_real_delay_ps = $&rr"
    echo "fsf1_{$tag}_{$load}_b_rise_penalty_pct = $&rp"
    echo "fsf1_{$tag}_{$load}_b_rise_a_excursion_v = $&ah"
    echo "fsf1_{$tag}_{$load}_b_fall_ideal_delay_ps = $&fi"
    echo "fsf1_{$tag}_{$load}_b_fall_real_delay_ps = $&fr"
    echo "fsf1_{$tag}_{$load}_b_fall_penalty_pct = $&fp"
    echo "fsf1_{$tag}_{$load}_b_fall_a_excursion_v = $&al"
  end
end
.endc
.end
