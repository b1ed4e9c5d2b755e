* dovetail_taper_hv: three 3.3 V inverters into the pull-up gate (PU load, 268 fF), 0 to VDDIO in and out
* XP1 and XN2 are wider than in the plan's pre-layout taper (0.72 and 1.5 um), so that PU rises
* sooner on a falling D; the taper study in doc/taper_study.rst sets them
.subckt dovetail_taper_hv A Y VDD VDDIO VSS
XN1 n1 A VSS VSS sg13_hv_nmos w=0.30u l=0.45u
XP1 n1 A VDDIO VDDIO sg13_hv_pmos w=2.40u l=0.45u
XN2 n2 n1 VSS VSS sg13_hv_nmos w=1.25u l=0.45u m=2
XP2 n2 n1 VDDIO VDDIO sg13_hv_pmos w=1.80u l=0.45u m=2
XN3 Y n2 VSS VSS sg13_hv_nmos w=0.94u l=0.45u m=8
XP3 Y n2 VDDIO VDDIO sg13_hv_pmos w=2.25u l=0.45u m=8
.ends dovetail_taper_hv
