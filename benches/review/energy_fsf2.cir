ifx_fsf2_1 energy and leakage drawn through diffusion input A, slow corner, schematic
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options seed=1
.temp 125
.param vsup=1.08 ramp=20p

.subckt ifx_fsf2_1 Y A B VDD VSS
XP0 B_n B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN0 B_n B VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP1 x B A VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN1 x B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN2 x B_n A VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP3 Y x VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN3 Y x VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends ifx_fsf2_1

vss vss 0 0
vload vdd_load 0 {vsup}

* switching: A held high, B toggles, Y loads an inv_1 on its own supply
vdd vdd 0 {vsup}
va a 0 {vsup}
vb b 0 pulse(0 {vsup} 100p {ramp} {ramp} 1n 2n)
xcell y a b vdd vss ifx_fsf2_1
vprobe y y_load 0
xload z y_load vdd_load vss sg13g2_inv_1

* static: B held low and high
vdd_b0 vdd_b0 0 {vsup}
va_b0 a_b0 0 {vsup}
xstatic_b0 y_b0 a_b0 vss vdd_b0 vss ifx_fsf2_1
vdd_b1 vdd_b1 0 {vsup}
va_b1 a_b1 0 {vsup}
xstatic_b1 y_b1 a_b1 vdd_b1 vdd_b1 vss ifx_fsf2_1

.control
set num_threads=1
let supply = 1.08

op
let ia_b0 = -i(va_b0)*1e9
let ivdd_b0 = -i(vdd_b0)*1e9
let ia_b1 = -i(va_b1)*1e9
let ivdd_b1 = -i(vdd_b1)*1e9
let share_b0 = 100*ia_b0/(ia_b0 + ivdd_b0)
let share_b1 = 100*ia_b1/(ia_b1 + ivdd_b1)
echo "fsf2_static_b_low_a_current_na = $&ia_b0"
echo "fsf2_static_b_low_vdd_current_na = $&ivdd_b0"
echo "fsf2_static_b_low_a_share_pct = $&share_b0"
echo "fsf2_static_b_high_a_current_na = $&ia_b1"
echo "fsf2_static_b_high_vdd_current_na = $&ivdd_b1"
echo "fsf2_static_b_high_a_share_pct = $&share_b1"

* second B cycle: rises at 2.1 ns and falls at 3.1 ns, Y rises with B
tran 0.5p 4.1n 0 2p
meas tran qa_rise integ i(va) from=2.05n to=3.05n
meas tran qa_fall integ i(va) from=3.05n to=4.05n
meas tran qvdd_cycle integ i(vdd) from=2.05n to=4.05n
meas tran qload integ i(vprobe) from=2.05n to=3.05n
meas tran qb_rise integ i(vb) from=2.05n to=3.05n

let qa_b_rise = -qa_rise*1e15
let qa_b_fall = -qa_fall*1e15
let qa = qa_b_rise + qa_b_fall
let qvdd = -qvdd_cycle*1e15
let ql = qload*1e15
let ea = qa*supply
let evdd = qvdd*supply
let eload = ql*supply
let qb = -qb_rise*1e15
let eb = qb*supply
let share_total = 100*ea/(ea + evdd)
let share_internal = 100*ea/(ea + evdd - eload)
echo "fsf2_a_charge_b_rise_fc = $&qa_b_rise"
echo "fsf2_a_charge_b_fall_fc = $&qa_b_fall"
echo "fsf2_a_charge_cycle_fc = $&qa"
echo "fsf2_vdd_charge_cycle_fc = $&qvdd"
echo "fsf2_y_load_charge_cycle_fc = $&ql"
echo "fsf2_a_energy_cycle_fj = $&ea"
echo "fsf2_vdd_energy_cycle_fj = $&evdd"
echo "fsf2_b_gate_charge_rise_fc = $&qb"
echo "fsf2_b_gate_energy_cycle_fj = $&eb"
echo "fsf2_a_share_of_total_pct = $&share_total"
echo "fsf2_a_share_of_internal_pct = $&share_internal"
.endc
.end
