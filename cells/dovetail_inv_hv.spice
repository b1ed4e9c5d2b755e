* dovetail_inv_hv: the inverter PCell at its default 3.3 V size, 0 to VDDIO in and out
.subckt dovetail_inv_hv A Y VDD VDDIO VSS
XN Y A VSS VSS sg13_hv_nmos w=1.00u l=0.45u
XP Y A VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.45u
.ends dovetail_inv_hv
