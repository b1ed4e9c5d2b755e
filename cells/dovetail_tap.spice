* dovetail_tap: substrate and NWell ties only
.subckt dovetail_tap VDD VDDIO VSS
.ends dovetail_tap
