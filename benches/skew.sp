* pre-driver skew bench: D through the converter to PU, and through the matching delay to PD
* D rises at 1 ns and falls at 11 ns through a 50 ps (20 to 80 %) ramp. The converter's Y feeds
* both paths. The kit's pre-driver on the same stimulus and PU load is benches/skew_kit.sp;
* signoff cannot take the kit's I/O cells into a bench, so dovetail.study.pu_kit runs both decks
* for the kit ratios.
.param t_rise = 1n
.param t_fall = 11n
.param ramp = {50p / 0.6}

Vvss vss 0 0
Vvdd vdd 0 {vdd}
Vvddio vddio 0 {vddio}
Vd d 0 PWL(0 0 {t_rise} 0 {t_rise + ramp} {vdd} {t_fall} {vdd} {t_fall + ramp} 0)

* lane 0 of the routed block: its cells, and its wires as OpenROAD extracted them (make wires)
.include ../build/lane/lane_wires.sp
Xwire_d d d_in vss lane_wire_d
Xlevelup d_in y vdd vddio vss dovetail_levelup
Xwire_y y y_delay y_taper vss lane_wire_shifted
Xtaper y_taper pu_out vdd vddio vss dovetail_taper_hv
Xdelay y_delay yd vdd vddio vss dovetail_delay_fixed
Xwire_yd yd yd_in vss lane_wire_matched
Xtaper_lv yd_in pd_out vdd vddio vss dovetail_taper_lv
Xwire_pu pu_out pu vss lane_wire_pu
Xwire_pd pd_out pd vss lane_wire_pd

* PU load at the lane's PU pin: the pull-up of the kit's sg13g2_IOPadOut16mA, 16 fingers of 6.66 um, L 0.60 um
Xpu_load vddio pu vddio vddio sg13_hv_pmos w=6.66u l=0.60u m=16

* PD load at the lane's PD pin: a thin-oxide pull-down of the 16 mA class, 10 fingers of 4 um, L 0.13 um
Xpd_load vss pd vss vss sg13_lv_nmos w=4u l=0.13u m=10

* 5 ps steps keep every delay within 0.01 ps of a run at 2 ps
.tran 5p 21n

* settled PU just before each edge of D, in percent of VDDIO
.meas tran pu_high_pct FIND par('100 * v(pu) / v(vddio)') AT={t_rise - 10p}
.meas tran pu_low_pct FIND par('100 * v(pu) / v(vddio)') AT={t_fall - 10p}

.control
set num_threads=1
run
let half_vdd = v(vdd)[0] / 2
let half_vddio = v(vddio)[0] / 2

* path delays in seconds, from D at VDD/2 to each node at half its own swing
meas tran t_y_rise TRIG v(d) VAL=$&half_vdd RISE=1 TARG v(y) VAL=$&half_vddio RISE=1
meas tran t_y_fall TRIG v(d) VAL=$&half_vdd FALL=1 TARG v(y) VAL=$&half_vddio FALL=1
meas tran t_pu_rise TRIG v(d) VAL=$&half_vdd RISE=1 TARG v(pu) VAL=$&half_vddio FALL=1
meas tran t_pu_fall TRIG v(d) VAL=$&half_vdd FALL=1 TARG v(pu) VAL=$&half_vddio RISE=1
meas tran t_pd_rise TRIG v(d) VAL=$&half_vdd RISE=1 TARG v(pd) VAL=$&half_vdd FALL=1
meas tran t_pd_fall TRIG v(d) VAL=$&half_vdd FALL=1 TARG v(pd) VAL=$&half_vdd RISE=1

* t(PU) - t(PD) for each edge of D, positive when PU is late
let skew_rise_ps = (t_pu_rise - t_pd_rise) * 1e12
let skew_fall_ps = (t_pu_fall - t_pd_fall) * 1e12
print skew_rise_ps skew_fall_ps
* ends the batch run here, which would otherwise run the analysis a second time
quit
.endc
.end
