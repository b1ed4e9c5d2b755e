* pre-driver skew bench: D through the converter to PU and through the matching delay to PD, into a stand-in output stage
* D rises at 1 ns and falls at 11 ns through a 50 ps (20 to 80 %) ramp. The converter's Y feeds
* both paths. PU and PD drive the stand-in stage of the plan (architecture, "Loads, thresholds
* and the skew figure"). The kit's pre-driver on the same stimulus, pull-up and pad is
* benches/skew_kit.sp; signoff cannot take the kit's I/O cells into a bench, so
* dovetail.study.pu_kit runs both decks for the kit ratios.
.param t_rise = 1n
.param t_fall = 11n
.param ramp = {50p / 0.6}
.param cascode_fingers = 240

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

* Stand-in output stage. The pull-up is that of the kit's sg13g2_IOPadOut16mA (16 fingers of
* 6.66/0.60 um) from VDDIO to the pad; the pull-down is a thin-oxide 40 um device (10 fingers of
* 4/0.13 um) under a 3.3 V cascode gated on VDD, 240 fingers of 4/0.45 um, the width at which the
* pad falls within 10 % of its rise time at typ_27C (python -m dovetail.study.stage). The
* zero-volt sources read the current that leaves VDDIO through the pull-up and the current that
* reaches VSS through the thin-oxide device; each bulk sits on its supply, outside the reading.
Vpu_source vddio pu_source 0
Xpull_up out pu pu_source vddio sg13_hv_pmos w=6.66u l=0.60u m=16
Xcascode out vdd mid vss sg13_hv_nmos w=4u l=0.45u m={cascode_fingers}
Xpull_down mid pd pd_source vss sg13_lv_nmos w=4u l=0.13u m=10
Vpd_source pd_source vss 0
Cpad out vss 10p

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

* D to the pad at VDDIO/2; a pad that does not cross within the run voids it
meas tran t_out_rise TRIG v(d) VAL=$&half_vdd RISE=1 TARG v(out) VAL=$&half_vddio RISE=1
meas tran t_out_fall TRIG v(d) VAL=$&half_vdd FALL=1 TARG v(out) VAL=$&half_vddio FALL=1
let out_rise_ps = t_out_rise * 1e12
let out_fall_ps = t_out_fall * 1e12
print out_rise_ps out_fall_ps

* the pad's own edges, 20 to 80 % of VDDIO, by which the cascode is sized
let low_vddio = v(vddio)[0] * 0.2
let high_vddio = v(vddio)[0] * 0.8
meas tran t_pad_rise TRIG v(out) VAL=$&low_vddio RISE=1 TARG v(out) VAL=$&high_vddio RISE=1
meas tran t_pad_fall TRIG v(out) VAL=$&high_vddio FALL=1 TARG v(out) VAL=$&low_vddio FALL=1
let pad_rise_ps = t_pad_rise * 1e12
let pad_fall_ps = t_pad_fall * 1e12
print pad_rise_ps pad_fall_ps

* Crowbar charge of each edge of D: the smaller of the two source currents, zero where either is
* negative, integrated from D at VDD/2 to its next edge (R15 of the design review)
let i_pu = i(vpu_source)
let i_pd = i(vpd_source)
let i_less = i_pu * (i_pu le i_pd) + i_pd * (i_pu gt i_pd)
let i_crowbar = i_less * (i_less gt 0)
meas tran t_d_rise WHEN v(d)=$&half_vdd RISE=1
meas tran t_d_fall WHEN v(d)=$&half_vdd FALL=1
meas tran q_rise INTEG i_crowbar FROM=$&t_d_rise TO=$&t_d_fall
let t_end = time[length(time) - 1]
meas tran q_fall INTEG i_crowbar FROM=$&t_d_fall TO=$&t_end
let crowbar_rise_pc = q_rise * 1e12
let crowbar_fall_pc = q_fall * 1e12
print crowbar_rise_pc crowbar_fall_pc
* ends the batch run here, which would otherwise run the analysis a second time
quit
.endc
.end
