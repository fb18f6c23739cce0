ifx_gdimux2_1 energy and leakage drawn through diffusion inputs A1 and A0, slow corner, schematic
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

vss vss 0 0
vload vdd_load 0 {vsup}

* switching: A1 high, A0 low, S toggles, X loads an inv_1 on its own supply
vdd vdd 0 {vsup}
va1 a1 0 {vsup}
va0 a0 0 0
vs s 0 pulse(0 {vsup} 100p {ramp} {ramp} 1n 2n)
xcell x a0 a1 s vdd vss ifx_gdimux2_1
vprobe x x_load 0
xload z x_load vdd_load vss sg13g2_inv_1

* static: S held low and high
vdd_s0 vdd_s0 0 {vsup}
va1_s0 a1_s0 0 {vsup}
va0_s0 a0_s0 0 0
xstatic_s0 x_s0 a0_s0 a1_s0 vss vdd_s0 vss ifx_gdimux2_1
vdd_s1 vdd_s1 0 {vsup}
va1_s1 a1_s1 0 {vsup}
va0_s1 a0_s1 0 0
xstatic_s1 x_s1 a0_s1 a1_s1 vdd_s1 vdd_s1 vss ifx_gdimux2_1

.control
set num_threads=1
let supply = 1.08

op
foreach state 0 1
  let ia1 = -i(va1_s{$state})*1e9
  let ia0 = i(va0_s{$state})*1e9
  let ivdd = -i(vdd_s{$state})*1e9
  let share = 100*ia1/(ia1 + ivdd)
  echo "gdimux2_static_s{$state}_a1_current_na = $&ia1"
  echo "gdimux2_static_s{$state}_a0_sink_current_na = $&ia0"
  echo "gdimux2_static_s{$state}_vdd_current_na = $&ivdd"
  echo "gdimux2_static_s{$state}_a1_share_pct = $&share"
end

* second S cycle: rises at 2.1 ns and falls at 3.1 ns, X rises with S
* A0 sinking on the S rise and A1 sourcing on the S fall count as crossover, which also holds a little overlap coupling
tran 0.5p 4.1n 0 2p
meas tran qa1_rise integ i(va1) from=2.05n to=3.05n
meas tran qa1_fall integ i(va1) from=3.05n to=4.05n
meas tran qa0_rise integ i(va0) from=2.05n to=3.05n
meas tran qa0_fall integ i(va0) from=3.05n to=4.05n
meas tran qvdd_cycle integ i(vdd) from=2.05n to=4.05n
meas tran qload integ i(vprobe) from=2.05n to=3.05n
meas tran qs_rise integ i(vs) from=2.05n to=3.05n

let a1_s_rise = -qa1_rise*1e15
let a1_s_fall = -qa1_fall*1e15
let a0_s_rise = qa0_rise*1e15
let a0_s_fall = qa0_fall*1e15
let qa1 = a1_s_rise + a1_s_fall
let qa0 = a0_s_rise + a0_s_fall
let qvdd = -qvdd_cycle*1e15
let qcross = a0_s_rise + a1_s_fall
let cross_share = 100*qcross/qa1
let ql = qload*1e15
let ea1 = qa1*supply
let evdd = qvdd*supply
let eload = ql*supply
let qs = -qs_rise*1e15
let es = qs*supply
let share_total = 100*ea1/(ea1 + evdd)
let share_internal = 100*ea1/(ea1 + evdd - eload)
echo "gdimux2_a1_charge_s_rise_fc = $&a1_s_rise"
echo "gdimux2_a1_charge_s_fall_fc = $&a1_s_fall"
echo "gdimux2_a0_sink_charge_s_rise_fc = $&a0_s_rise"
echo "gdimux2_a0_sink_charge_s_fall_fc = $&a0_s_fall"
echo "gdimux2_a1_charge_cycle_fc = $&qa1"
echo "gdimux2_crossover_charge_cycle_fc = $&qcross"
echo "gdimux2_crossover_share_of_a1_pct = $&cross_share"
echo "gdimux2_a0_sink_charge_cycle_fc = $&qa0"
echo "gdimux2_vdd_charge_cycle_fc = $&qvdd"
echo "gdimux2_x_load_charge_cycle_fc = $&ql"
echo "gdimux2_a1_energy_cycle_fj = $&ea1"
echo "gdimux2_vdd_energy_cycle_fj = $&evdd"
echo "gdimux2_s_gate_charge_rise_fc = $&qs"
echo "gdimux2_s_gate_energy_cycle_fj = $&es"
echo "gdimux2_a1_share_of_total_pct = $&share_total"
echo "gdimux2_a1_share_of_internal_pct = $&share_internal"
.endc
.end
