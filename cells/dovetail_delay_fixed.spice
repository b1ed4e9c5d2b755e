* dovetail_delay_fixed: matching delay, 0 to VDDIO in, 0 to VDD out, sized by the fit in doc/matching_delay_study.rst
.subckt dovetail_delay_fixed A Y VDD VDDIO VSS
* three 3.3 V inverters, the same kinds of edge as the 3.3 V taper
XN1 a1 A VSS VSS sg13_hv_nmos w=0.450u l=0.45u
XP1 a1 A VDDIO VDDIO sg13_hv_pmos w=1.350u l=0.45u
XN2 a2 a1 VSS VSS sg13_hv_nmos w=1.940u l=0.45u
XP2 a2 a1 VDDIO VDDIO sg13_hv_pmos w=1.380u l=0.45u
XN3 a3 a2 VSS VSS sg13_hv_nmos w=1.235u l=0.45u m=3
XP3 a3 a2 VDDIO VDDIO sg13_hv_pmos w=1.975u l=0.45u m=3
* level-down latch onto VDD
XLN_YB yb a2 VSS VSS sg13_hv_nmos w=2.400u l=0.45u m=3
XLN_Y Y a3 VSS VSS sg13_hv_nmos w=2.500u l=0.45u m=3
XLP_Y Y yb VDD VDD sg13_lv_pmos w=2.160u l=0.13u m=2
XLP_YB yb Y VDD VDD sg13_lv_pmos w=1.230u l=0.13u m=2
XSET yb Y VSS VSS sg13_hv_nmos w=0.300u l=0.45u
* Y pulled up from VDD by a 3.3 V NMOS on a2, so that its rise takes its gate drive from VDDIO
XUP_Y VDD a2 Y VSS sg13_hv_nmos w=2.250u l=0.45u
* VDDIO-low detector: XSENSE passes VDD to s only while VDDIO is above about VDD/2 + Vt
* (1.3 to 1.45 V), so ok is low below that and XHOLD_Y holds Y = 1 (PD low)
XSENSE VDD VDDIO s VSS sg13_hv_nmos w=0.60u l=0.45u
XSENSE_PD s VDD VSS VSS sg13_hv_nmos w=0.30u l=5.00u
XOK1_N sn s VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XOK1_P sn s VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XOK2_N ok sn VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XOK2_P ok sn VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XHOLD_Y Y ok VDD VDD sg13_lv_pmos w=1.00u l=0.13u
.ends dovetail_delay_fixed
