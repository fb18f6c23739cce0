* The cells of bench side_fsf1_1
* ifx_fsf1_1, extracted by Magic
.subckt ifx_fsf1_1 Y A B VDD VSS
X0 A b_n x VDD sg13_lv_pmos ad=0.2856p pd=2.36u as=0.2814p ps=1.51u w=0.84u l=0.13u pre_layout=0
X1 VDD x Y VDD sg13_lv_pmos ad=0.1918p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X2 VDD B b_n VDD sg13_lv_pmos ad=0.2856p pd=2.36u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
X3 b_n B VSS VSS sg13_lv_nmos ad=0.187p pd=1.78u as=0.12635p ps=1.12u w=0.55u l=0.13u pre_layout=0
X4 x B VDD VDD sg13_lv_pmos ad=0.2814p pd=1.51u as=0.1918p ps=1.5u w=0.84u l=0.13u pre_layout=0
X5 VSS x Y VSS sg13_lv_nmos ad=0.12635p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X6 x B A VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
Cw0 A B 7.342e-17
Cw1 A VDD 4.753e-17
Cw2 A VSS 1.1982e-16
Cw3 A b_n 2.6461e-16
Cw4 A x 4.0741e-16
Cw5 B VDD 1.6289e-16
Cw6 B VSS 3.5696e-16
Cw7 B Y 1.275e-17
Cw8 B b_n 1.0723e-16
Cw9 B x 1.2723e-16
Cw10 VDD VSS 1.5973e-16
Cw11 VDD Y 1.0489e-16
Cw12 VDD b_n 2.191e-16
Cw13 VDD x 2.0409e-16
Cw14 VSS Y 2.1836e-16
Cw15 VSS b_n 1.6909e-16
Cw16 VSS x 1.9473e-16
Cw17 Y b_n 1.59e-18
Cw18 Y x 2.0734e-16
Cw19 b_n x 1.2307e-16
.ends ifx_fsf1_1
