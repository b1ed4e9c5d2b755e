* pre-driver skew bench, first form: D through dovetail_levelup and dovetail_taper_hv to PU
* D rises at 1 ns and falls at 11 ns through a 50 ps (20 to 80 %) ramp. The pull-down path
* (matching delay, dovetail_taper_lv, PD load) and the skew figures come with the matching delay.
* The kit's pre-driver on the same stimulus and load is benches/skew_kit.sp; signoff cannot take
* the kit's I/O cells into a bench, so dovetail.study.pu_kit runs both decks for the kit ratios.
.param t_rise = 1n
.param t_fall = 11n
.param ramp = {50p / 0.6}

Vvss vss 0 0
Vvdd vdd 0 {vdd}
Vvddio vddio 0 {vddio}
Vd d 0 PWL(0 0 {t_rise} 0 {t_rise + ramp} {vdd} {t_fall} {vdd} {t_fall + ramp} 0)

Xlevelup d y vdd vddio vss dovetail_levelup
Xtaper y pu vdd vddio vss dovetail_taper_hv

* PU load: the pull-up of the kit's sg13g2_IOPadOut16mA, 16 fingers of 6.66 um, L 0.60 um
Xpu_load vddio pu vddio vddio sg13_hv_pmos w=6.66u l=0.60u m=16

.tran 2p 21n

* D at VDD/2 to PU at VDDIO/2, in seconds; PU is the complement of D
.meas tran t_pu_rise TRIG v(d) VAL={vdd / 2} RISE=1 TARG v(pu) VAL={vddio / 2} FALL=1
.meas tran t_pu_fall TRIG v(d) VAL={vdd / 2} FALL=1 TARG v(pu) VAL={vddio / 2} RISE=1

* settled PU just before each edge of D, in percent of VDDIO
.meas tran pu_high_pct FIND par('100 * v(pu) / v(vddio)') AT={t_rise - 10p}
.meas tran pu_low_pct FIND par('100 * v(pu) / v(vddio)') AT={t_fall - 10p}

.control
set num_threads=1
run
.endc
.end
