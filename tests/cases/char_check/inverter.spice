* INV, a test netlist in the form Magic extracts
.subckt INV A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.2p pd=2.4u
+ as=0.2p ps=2.4u w=1u l=0.13u pre_layout=0
Cw0 A VSS 1f
Cw1 A Y 0.5f
Cw2 Y VDD 2e-15
.ends INV
