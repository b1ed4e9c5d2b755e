* the kit's pre-driver on the skew bench's stimulus, pull-up and pad
* sg13g2_GateLevelUpInv comes from the kit's I/O netlist. Its pgate drives the pull-up and its
* ngate the kit's own 3.3 V pull-down of sg13g2_IOPadOut16mA, both onto the pad.
* dovetail.study.pu_kit runs this deck beside benches/skew.sp, whose stimulus, pull-up, pad and
* measures it shares.
.param t_rise = 1n
.param t_fall = 11n
.param ramp = {50p / 0.6}

Vvss vss 0 0
Vvdd vdd 0 {vdd}
Vvddio vddio 0 {vddio}
Vd d 0 PWL(0 0 {t_rise} 0 {t_rise + ramp} {vdd} {t_fall} {vdd} {t_fall + ramp} 0)

Xkit vdd vss vddio d ngate pu sg13g2_GateLevelUpInv

* Output stage of sg13g2_IOPadOut16mA: the pull-up of skew.sp, 16 fingers of 6.66/0.60 um, and
* the kit's pull-down, 8 fingers of 4.4/0.60 um. The zero-volt sources read the current that
* leaves VDDIO through the pull-up and the current that reaches VSS through the pull-down.
Vpu_source vddio pu_source 0
Xpull_up out pu pu_source vddio sg13_hv_pmos w=6.66u l=0.60u m=16
Xpull_down out ngate pd_source vss sg13_hv_nmos w=4.4u l=0.60u m=8
Vpd_source pd_source vss 0
Cpad out vss 10p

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

* D at VDD/2 to ngate at VDDIO/2, ngate being the pull-down's 3.3 V gate and the complement of D;
* t(pgate) - t(ngate) is the kit's skew, in the sense of skew.sp
meas tran t_pd_rise TRIG v(d) VAL=$&half_vdd RISE=1 TARG v(ngate) VAL=$&half_vddio FALL=1
meas tran t_pd_fall TRIG v(d) VAL=$&half_vdd FALL=1 TARG v(ngate) VAL=$&half_vddio RISE=1
let skew_rise_ps = (t_pu_rise - t_pd_rise) * 1e12
let skew_fall_ps = (t_pu_fall - t_pd_fall) * 1e12
print skew_rise_ps skew_fall_ps

* D to the pad at VDDIO/2; a pad that does not cross within the run voids it
meas tran t_out_rise TRIG v(d) VAL=$&half_vdd RISE=1 TARG v(out) VAL=$&half_vddio RISE=1
meas tran t_out_fall TRIG v(d) VAL=$&half_vdd FALL=1 TARG v(out) VAL=$&half_vddio FALL=1
let out_rise_ps = t_out_rise * 1e12
let out_fall_ps = t_out_fall * 1e12
print out_rise_ps out_fall_ps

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
