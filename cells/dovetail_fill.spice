* dovetail_fill: rails, VDDIO track and bands only
.subckt dovetail_fill VDD VDDIO VSS
.ends dovetail_fill
