ifx_fsf1_1 pin A capacitance with B high and low, and inv_1 driving A of ten cells, slow corner, schematic
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/fsf1_1.cir
.options seed=1
.temp 125
.param vsup=1.08 ramp=20p

vdd vdd 0 {vsup}
vss vss 0 0

* pin capacitance: ideal ramp on A, charge over the swing
va_high a_high 0 pulse(0 {vsup} 100p {ramp} {ramp} 1n 2n)
va_low a_low 0 pulse(0 {vsup} 100p {ramp} {ramp} 1n 2n)
xcap_high y_cap_high a_high vdd vdd vss ifx_fsf1_1
xcap_low y_cap_low a_low vss vdd vss ifx_fsf1_1
xload_cap_high z_cap_high y_cap_high vdd vss sg13g2_inv_1
xload_cap_low z_cap_low y_cap_low vdd vss sg13g2_inv_1

* inv_1 driving A of ten cells, all B high or all B low
vin in 0 pulse(0 {vsup} 100p {ramp} {ramp} 1n 2n)
xdrive_high a_ten_high in vdd vss sg13g2_inv_1
xdrive_low a_ten_low in vdd vss sg13g2_inv_1
xten_high1 y_high1 a_ten_high vdd vdd vss ifx_fsf1_1
xten_high2 y_high2 a_ten_high vdd vdd vss ifx_fsf1_1
xten_high3 y_high3 a_ten_high vdd vdd vss ifx_fsf1_1
xten_high4 y_high4 a_ten_high vdd vdd vss ifx_fsf1_1
xten_high5 y_high5 a_ten_high vdd vdd vss ifx_fsf1_1
xten_high6 y_high6 a_ten_high vdd vdd vss ifx_fsf1_1
xten_high7 y_high7 a_ten_high vdd vdd vss ifx_fsf1_1
xten_high8 y_high8 a_ten_high vdd vdd vss ifx_fsf1_1
xten_high9 y_high9 a_ten_high vdd vdd vss ifx_fsf1_1
xten_high10 y_high10 a_ten_high vdd vdd vss ifx_fsf1_1
xten_low1 y_low1 a_ten_low vss vdd vss ifx_fsf1_1
xten_low2 y_low2 a_ten_low vss vdd vss ifx_fsf1_1
xten_low3 y_low3 a_ten_low vss vdd vss ifx_fsf1_1
xten_low4 y_low4 a_ten_low vss vdd vss ifx_fsf1_1
xten_low5 y_low5 a_ten_low vss vdd vss ifx_fsf1_1
xten_low6 y_low6 a_ten_low vss vdd vss ifx_fsf1_1
xten_low7 y_low7 a_ten_low vss vdd vss ifx_fsf1_1
xten_low8 y_low8 a_ten_low vss vdd vss ifx_fsf1_1
xten_low9 y_low9 a_ten_low vss vdd vss ifx_fsf1_1
xten_low10 y_low10 a_ten_low vss vdd vss ifx_fsf1_1

* the same inv_1 on lumped loads of ten times the largest and smallest pin capacitance, set after the first run
xdrive_max a_lumped_max in vdd vss sg13g2_inv_1
xdrive_min a_lumped_min in vdd vss sg13g2_inv_1
cload_max a_lumped_max 0 10f
cload_min a_lumped_min 0 10f

.control
set num_threads=1
let supply = 1.08
let half = supply/2
tran 0.5p 2.05n 0 2p

* charge drawn from the A source over each swing
meas tran q_high_rise integ i(va_high) from=50p to=1.05n
meas tran q_high_fall integ i(va_high) from=1.05n to=2.05n
meas tran q_low_rise integ i(va_low) from=50p to=1.05n
meas tran q_low_fall integ i(va_low) from=1.05n to=2.05n
let c_high_rise = -q_high_rise/supply*1e15
let c_high_fall = q_high_fall/supply*1e15
let c_low_rise = -q_low_rise/supply*1e15
let c_low_fall = q_low_fall/supply*1e15
echo "slow_a_cap_b_high_rise_ff = $&c_high_rise"
echo "slow_a_cap_b_high_fall_ff = $&c_high_fall"
echo "slow_a_cap_b_low_rise_ff = $&c_low_rise"
echo "slow_a_cap_b_low_fall_ff = $&c_low_fall"

* inv_1 delay into ten real pins, A falls first
foreach state high low
  meas tran a_fall trig v(in) val=$&half rise=1 targ v(a_ten_{$state}) val=$&half fall=1
  meas tran a_rise trig v(in) val=$&half fall=1 targ v(a_ten_{$state}) val=$&half rise=1
  let d_fall = a_fall*1e12
  let d_rise = a_rise*1e12
  echo "slow_inv1_ten_b_{$state}_a_fall_delay_ps = $&d_fall"
  echo "slow_inv1_ten_b_{$state}_a_rise_delay_ps = $&d_rise"
end

* lumped loads as Liberty would give them
let c_max = c_high_rise
if c_high_fall > c_high_rise
  let c_max = c_high_fall
end
let c_min = c_low_rise
if c_low_fall < c_low_rise
  let c_min = c_low_fall
end
let load_max = 10*c_max*1e-15
let load_min = 10*c_min*1e-15
let lm = load_max*1e15
let ln = load_min*1e15
echo "slow_lumped_max_load_ff = $&lm"
echo "slow_lumped_min_load_ff = $&ln"
alter cload_max = $&load_max
alter cload_min = $&load_min
let check_max = @cload_max[capacitance]*1e15
echo "slow_lumped_max_set_ff = $&check_max"
tran 0.5p 2.05n 0 2p
foreach bound max min
  meas tran a_fall trig v(in) val=$&half rise=1 targ v(a_lumped_{$bound}) val=$&half fall=1
  meas tran a_rise trig v(in) val=$&half fall=1 targ v(a_lumped_{$bound}) val=$&half rise=1
  let d_fall = a_fall*1e12
  let d_rise = a_rise*1e12
  echo "slow_inv1_lumped_{$bound}_a_fall_delay_ps = $&d_fall"
  echo "slow_inv1_lumped_{$bound}_a_rise_delay_ps = $&d_rise"
end
.endc
.end
