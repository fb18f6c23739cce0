* Written by inverter_chain() in tests/test_netlist.py: 100 inverters from A to Y, 200 devices
.subckt ifx_chain_200 Y A VDD VSS
XP0 n0 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN0 n0 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP1 n1 n0 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN1 n1 n0 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP2 n2 n1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN2 n2 n1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP3 n3 n2 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN3 n3 n2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP4 n4 n3 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN4 n4 n3 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP5 n5 n4 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN5 n5 n4 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP6 n6 n5 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN6 n6 n5 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP7 n7 n6 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN7 n7 n6 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP8 n8 n7 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN8 n8 n7 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP9 n9 n8 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN9 n9 n8 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP10 n10 n9 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN10 n10 n9 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP11 n11 n10 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN11 n11 n10 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP12 n12 n11 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN12 n12 n11 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP13 n13 n12 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN13 n13 n12 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP14 n14 n13 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN14 n14 n13 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP15 n15 n14 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN15 n15 n14 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP16 n16 n15 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN16 n16 n15 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP17 n17 n16 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN17 n17 n16 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP18 n18 n17 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN18 n18 n17 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP19 n19 n18 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN19 n19 n18 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP20 n20 n19 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN20 n20 n19 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP21 n21 n20 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN21 n21 n20 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP22 n22 n21 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN22 n22 n21 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP23 n23 n22 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN23 n23 n22 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP24 n24 n23 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN24 n24 n23 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP25 n25 n24 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN25 n25 n24 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP26 n26 n25 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN26 n26 n25 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP27 n27 n26 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN27 n27 n26 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP28 n28 n27 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN28 n28 n27 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP29 n29 n28 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN29 n29 n28 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP30 n30 n29 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN30 n30 n29 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP31 n31 n30 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN31 n31 n30 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP32 n32 n31 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN32 n32 n31 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP33 n33 n32 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN33 n33 n32 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP34 n34 n33 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN34 n34 n33 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP35 n35 n34 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN35 n35 n34 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP36 n36 n35 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN36 n36 n35 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP37 n37 n36 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN37 n37 n36 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP38 n38 n37 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN38 n38 n37 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP39 n39 n38 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN39 n39 n38 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP40 n40 n39 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN40 n40 n39 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP41 n41 n40 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN41 n41 n40 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP42 n42 n41 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN42 n42 n41 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP43 n43 n42 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN43 n43 n42 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP44 n44 n43 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN44 n44 n43 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP45 n45 n44 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN45 n45 n44 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP46 n46 n45 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN46 n46 n45 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP47 n47 n46 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN47 n47 n46 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP48 n48 n47 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN48 n48 n47 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP49 n49 n48 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN49 n49 n48 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP50 n50 n49 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN50 n50 n49 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP51 n51 n50 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN51 n51 n50 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP52 n52 n51 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN52 n52 n51 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP53 n53 n52 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN53 n53 n52 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP54 n54 n53 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN54 n54 n53 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP55 n55 n54 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN55 n55 n54 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP56 n56 n55 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN56 n56 n55 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP57 n57 n56 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN57 n57 n56 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP58 n58 n57 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN58 n58 n57 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP59 n59 n58 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN59 n59 n58 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP60 n60 n59 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN60 n60 n59 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP61 n61 n60 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN61 n61 n60 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP62 n62 n61 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN62 n62 n61 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP63 n63 n62 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN63 n63 n62 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP64 n64 n63 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN64 n64 n63 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP65 n65 n64 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN65 n65 n64 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP66 n66 n65 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN66 n66 n65 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP67 n67 n66 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN67 n67 n66 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP68 n68 n67 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN68 n68 n67 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP69 n69 n68 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN69 n69 n68 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP70 n70 n69 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN70 n70 n69 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP71 n71 n70 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN71 n71 n70 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP72 n72 n71 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN72 n72 n71 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP73 n73 n72 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN73 n73 n72 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP74 n74 n73 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN74 n74 n73 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP75 n75 n74 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN75 n75 n74 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP76 n76 n75 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN76 n76 n75 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP77 n77 n76 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN77 n77 n76 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP78 n78 n77 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN78 n78 n77 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP79 n79 n78 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN79 n79 n78 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP80 n80 n79 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN80 n80 n79 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP81 n81 n80 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN81 n81 n80 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP82 n82 n81 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN82 n82 n81 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP83 n83 n82 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN83 n83 n82 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP84 n84 n83 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN84 n84 n83 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP85 n85 n84 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN85 n85 n84 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP86 n86 n85 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN86 n86 n85 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP87 n87 n86 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN87 n87 n86 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP88 n88 n87 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN88 n88 n87 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP89 n89 n88 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN89 n89 n88 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP90 n90 n89 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN90 n90 n89 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP91 n91 n90 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN91 n91 n90 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP92 n92 n91 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN92 n92 n91 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP93 n93 n92 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN93 n93 n92 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP94 n94 n93 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN94 n94 n93 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP95 n95 n94 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN95 n95 n94 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP96 n96 n95 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN96 n96 n95 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP97 n97 n96 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN97 n97 n96 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP98 n98 n97 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN98 n98 n97 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XP99 Y n98 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN99 Y n98 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
.ends ifx_chain_200
