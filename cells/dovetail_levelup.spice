* dovetail_levelup: 0 to VDD in, 0 to VDDIO out, sized by the converter sizing study
.subckt dovetail_levelup A Y VDD VDDIO VSS
* input inverter
XIN_N an A VSS VSS sg13_lv_nmos w=0.96u l=0.13u m=2
XIN_P an A VDD VDD sg13_lv_pmos w=1.92u l=0.13u m=2
* legs
XLEG_XB xb A VSS VSS sg13_hv_nmos w=2.40u l=0.45u m=4
XLEG_X x an VSS VSS sg13_hv_nmos w=2.40u l=0.45u m=4
* series limiters under the cross-coupled pair
XSER_X sx an VDDIO VDDIO sg13_hv_pmos w=0.30u l=0.45u
XCROSS_X x xb sx VDDIO sg13_hv_pmos w=0.60u l=0.45u
XSER_XB sxb A VDDIO VDDIO sg13_hv_pmos w=2.40u l=0.45u
XCROSS_XB xb x sxb VDDIO sg13_hv_pmos w=1.50u l=0.45u
* VDD-missing detector: the feed is five 3.3 V PMOS in series with their gates on VDD, so
* XDET_N holds miss low while VDD is up and the feed raises it once VDD is gone at any VDDIO
* from 1.0 V; XHOLD then pulls x low (Y low, pull-up off)
XFEED_1 f1 VDD VDDIO VDDIO sg13_hv_pmos w=0.30u l=5.00u
XFEED_2 f2 VDD f1 VDDIO sg13_hv_pmos w=0.30u l=5.00u
XFEED_3 f3 VDD f2 VDDIO sg13_hv_pmos w=0.30u l=5.00u
XFEED_4 f4 VDD f3 VDDIO sg13_hv_pmos w=0.30u l=5.00u
XFEED_5 miss VDD f4 VDDIO sg13_hv_pmos w=0.30u l=5.00u
XDET_N miss VDD VSS VSS sg13_hv_nmos w=1.00u l=0.45u
XHOLD x miss VSS VSS sg13_hv_nmos w=1.00u l=0.45u
* output inverter
XOUT_N Y xb VSS VSS sg13_hv_nmos w=1.60u l=0.45u
XOUT_P Y xb VDDIO VDDIO sg13_hv_pmos w=1.60u l=0.45u
.ends dovetail_levelup
