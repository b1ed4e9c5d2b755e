* dovetail_inv_lv: the inverter PCell at its default 1.2 V size
.subckt dovetail_inv_lv A Y VDD VDDIO VSS
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends dovetail_inv_lv
