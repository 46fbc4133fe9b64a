* KEEP schematic, a case for the width substitution with device names that are prefixes of others

.subckt KEEP A B Q VDD VSS
XpK QN A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XpKQ QN Q kp VDD sg13_lv_pmos w=0.15u l=0.13u
XpKQB kp B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XnK QN A kn VSS sg13_lv_nmos w=0.3u l=0.13u
XnKQ kn Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XnB kn B VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XpQ Q QN VDD VDD sg13_lv_pmos w=0.9u l=0.13u
XnQ Q QN VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends
