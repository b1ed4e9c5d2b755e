* dovetail_levelup: 0 to VDD in, 0 to VDDIO out
.subckt dovetail_levelup A Y VDD VDDIO VSS
* input inverter
XMNI an A VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XMPI an A VDD VDD sg13_lv_pmos w=2.00u l=0.13u
* legs
XMN1 x A VSS VSS sg13_hv_nmos w=2.00u l=0.45u
XMN2 xb an VSS VSS sg13_hv_nmos w=2.00u l=0.45u
* limiters under the cross-coupled pair
XMPS1 s1 A VDDIO VDDIO sg13_hv_pmos w=0.50u l=0.45u
XMPX1 x xb s1 VDDIO sg13_hv_pmos w=0.50u l=0.45u
XMPS2 s2 an VDDIO VDDIO sg13_hv_pmos w=0.50u l=0.45u
XMPX2 xb x s2 VDDIO sg13_hv_pmos w=0.50u l=0.45u
* output inverter
XMNO Y x VSS VSS sg13_hv_nmos w=1.50u l=0.45u
XMPO Y x VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.45u
.ends dovetail_levelup
