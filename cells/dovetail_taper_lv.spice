* dovetail_taper_lv: one 1.2 V inverter into the pull-down gate (PD load, 67 fF)
.subckt dovetail_taper_lv A Y VDD VDDIO VSS
XN Y A VSS VSS sg13_lv_nmos w=0.96u l=0.13u m=3
XP Y A VDD VDD sg13_lv_pmos w=1.92u l=0.13u m=3
.ends dovetail_taper_lv
