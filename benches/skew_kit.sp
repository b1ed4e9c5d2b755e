* the kit's pre-driver on the skew bench's stimulus and PU load
* sg13g2_GateLevelUpInv comes from the kit's I/O netlist. Its pgate drives the PU load and its
* ngate the gates of the pull-down of sg13g2_IOPadOut16mA. dovetail.study.pu_kit runs this deck
* beside benches/skew.sp, whose source, ramp and load lines it shares.
.param t_rise = 1n
.param t_fall = 11n
.param ramp = {50p / 0.6}

Vvss vss 0 0
Vvdd vdd 0 {vdd}
Vvddio vddio 0 {vddio}
Vd d 0 PWL(0 0 {t_rise} 0 {t_rise + ramp} {vdd} {t_fall} {vdd} {t_fall + ramp} 0)

Xkit vdd vss vddio d ngate pu sg13g2_GateLevelUpInv
Xpd_load vss ngate vss vss sg13_hv_nmos w=4.4u l=0.60u m=8

* PU load: the pull-up of the kit's sg13g2_IOPadOut16mA, 16 fingers of 6.66 um, L 0.60 um
Xpu_load vddio pu vddio vddio sg13_hv_pmos w=6.66u l=0.60u m=16

* 5 ps steps keep every delay within 0.01 ps of a run at 2 ps
.tran 5p 21n

.control
set num_threads=1
run
let half_vdd = v(vdd)[0] / 2
let half_vddio = v(vddio)[0] / 2

* D at VDD/2 to pgate at VDDIO/2, in seconds; pgate is the complement of D
meas tran t_pu_rise TRIG v(d) VAL=$&half_vdd RISE=1 TARG v(pu) VAL=$&half_vddio FALL=1
meas tran t_pu_fall TRIG v(d) VAL=$&half_vdd FALL=1 TARG v(pu) VAL=$&half_vddio RISE=1
* ends the batch run here, which would otherwise run the analysis a second time
quit
.endc
.end
