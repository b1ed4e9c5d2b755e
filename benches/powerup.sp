* power-up and supply loss at PU: dovetail_levelup into dovetail_taper_hv on the PU load
* Four copies of the pull-up path, each on supplies of its own:
*   ramp_100n, ramp_10u  VDD at 0 V and D at 0 V while VDDIO ramps from 0 V in 100 ns or 10 us
*   brownout             the second review's case 1 seen at PU: D = 1, then VDD and D fall by 2.1 us;
*                        50 ns later VDDIO falls to 1 V in 100 ns, stays 1 us, and ramps back over 10 us
*   late_vdd             VDD up and D = 1 while VDDIO ramps to 1.5 V and waits there; VDD and D fall
*                        at 2 us, then VDDIO ramps to its corner value over 10 us from 3 us
* PU must stay above 90 % of VDDIO (the pull-up off) once VDDIO is above 1.5 V with VDD lost.
* Two more copies have the whole pre-driver, with the matching delay and the PD load:
*   vddio_return         VDD up and D = 0; VDDIO falls to 0 V by 2 us, D rises at 3 us, and VDDIO
*                        returns over 10 us from 5 us
*   vddio_dip            the same with VDDIO dipping to 0.8 V instead of 0 V
* PD must be below 10 % of VDD whenever PU is below 90 % of VDDIO (the pull-up on).
.param t_ramp = 10n
.param vddio_dip = 1.0
.param t_return = {3.25u + (1.5 - vddio_dip) / (vddio - vddio_dip) * 10u}
.param t_late_ramp = 3u

Vvss vss 0 0

* VDDIO ramps while VDD is off
Vvdd_a vdd_a 0 0
Vvddio_a vddio_a 0 PWL(0 0 {t_ramp} 0 {t_ramp + 100n} {vddio})
Xlevelup_a vss y_a vdd_a vddio_a vss dovetail_levelup
Xtaper_a y_a pu_a vdd_a vddio_a vss dovetail_taper_hv
Xload_a vddio_a pu_a vddio_a vddio_a sg13_hv_pmos w=6.66u l=0.60u m=16

Vvdd_b vdd_b 0 0
Vvddio_b vddio_b 0 PWL(0 0 {t_ramp} 0 {t_ramp + 10u} {vddio})
Xlevelup_b vss y_b vdd_b vddio_b vss dovetail_levelup
Xtaper_b y_b pu_b vdd_b vddio_b vss dovetail_taper_hv
Xload_b vddio_b pu_b vddio_b vddio_b sg13_hv_pmos w=6.66u l=0.60u m=16

* brownout
Vvdd_c vdd_c 0 PWL(0 {vdd} 2u {vdd} 2.1u 0)
Vvddio_c vddio_c 0 PWL(0 {vddio} 2.15u {vddio} 2.25u {vddio_dip} 3.25u {vddio_dip} 13.25u {vddio} 20u {vddio})
Vd_c d_c 0 PWL(0 0 0.2u 0 0.25u {vdd} 2u {vdd} 2.1u 0)
Xlevelup_c d_c y_c vdd_c vddio_c vss dovetail_levelup
Xtaper_c y_c pu_c vdd_c vddio_c vss dovetail_taper_hv
Xload_c vddio_c pu_c vddio_c vddio_c sg13_hv_pmos w=6.66u l=0.60u m=16

* VDD lost while VDDIO waits at 1.5 V
Vvdd_d vdd_d 0 PWL(0 {vdd} 2u {vdd} 2.1u 0)
Vvddio_d vddio_d 0 PWL(0 0 {t_ramp} 0 {t_ramp + 1u} 1.5 {t_late_ramp} 1.5 {t_late_ramp + 10u} {vddio})
Vd_d d_d 0 PWL(0 {vdd} 2u {vdd} 2.1u 0)
Xlevelup_d d_d y_d vdd_d vddio_d vss dovetail_levelup
Xtaper_d y_d pu_d vdd_d vddio_d vss dovetail_taper_hv
Xload_d vddio_d pu_d vddio_d vddio_d sg13_hv_pmos w=6.66u l=0.60u m=16

* whole pre-driver while VDDIO is lost and returns
Vvdd_e vdd_e 0 {vdd}
Vvddio_e vddio_e 0 PWL(0 {vddio} 1u {vddio} 2u 0 5u 0 15u {vddio})
Vd_e d_e 0 PWL(0 0 3u 0 3.05u {vdd})
Xlevelup_e d_e y_e vdd_e vddio_e vss dovetail_levelup
Xtaper_e y_e pu_e vdd_e vddio_e vss dovetail_taper_hv
Xload_e vddio_e pu_e vddio_e vddio_e sg13_hv_pmos w=6.66u l=0.60u m=16
Xdelay_e y_e yd_e vdd_e vddio_e vss dovetail_delay_fixed
Xtaper_lv_e yd_e pd_e vdd_e vddio_e vss dovetail_taper_lv
Xpd_load_e vss pd_e vss vss sg13_lv_nmos w=4u l=0.13u m=10

* whole pre-driver while VDDIO dips and returns
Vvdd_f vdd_f 0 {vdd}
Vvddio_f vddio_f 0 PWL(0 {vddio} 1u {vddio} 2u 0.8 5u 0.8 15u {vddio})
Vd_f d_f 0 PWL(0 0 3u 0 3.05u {vdd})
Xlevelup_f d_f y_f vdd_f vddio_f vss dovetail_levelup
Xtaper_f y_f pu_f vdd_f vddio_f vss dovetail_taper_hv
Xload_f vddio_f pu_f vddio_f vddio_f sg13_hv_pmos w=6.66u l=0.60u m=16
Xdelay_f y_f yd_f vdd_f vddio_f vss dovetail_delay_fixed
Xtaper_lv_f yd_f pd_f vdd_f vddio_f vss dovetail_taper_lv
Xpd_load_f vss pd_f vss vss sg13_lv_nmos w=4u l=0.13u m=10

.tran 2n 20u 0 10n

* lowest PU of each copy in percent of its VDDIO, over the time its VDDIO is above 1.5 V
* (for brownout and late_vdd, after VDD is lost)
.meas tran pu_min_100n_pct MIN par('v(vddio_a) > 1.5 ? 100 * v(pu_a) / max(v(vddio_a), 1m) : 1000')
.meas tran pu_min_10u_pct MIN par('v(vddio_b) > 1.5 ? 100 * v(pu_b) / max(v(vddio_b), 1m) : 1000')
.meas tran pu_min_pct MIN par('min(v(vddio_a) > 1.5 ? 100 * v(pu_a) / max(v(vddio_a), 1m) : 1000, v(vddio_b) > 1.5 ? 100 * v(pu_b) / max(v(vddio_b), 1m) : 1000)')
.meas tran brownout_pu_before_pct FIND par('100 * v(pu_c) / max(v(vddio_c), 1m)') AT=1.9u
.meas tran brownout_pu_min_pct MIN par('100 * v(pu_c) / max(v(vddio_c), 1m)') FROM={t_return} TO=20u
.meas tran late_vdd_pu_before_pct FIND par('100 * v(pu_d) / max(v(vddio_d), 1m)') AT=1.9u
.meas tran late_vdd_pu_wait_pct FIND par('100 * v(pu_d) / max(v(vddio_d), 1m)') AT={t_late_ramp - 10n}
.meas tran late_vdd_pu_min_pct MIN par('100 * v(pu_d) / max(v(vddio_d), 1m)') FROM={t_late_ramp} TO=20u
* VDDIO at which PU of late_vdd first passes 90 % of VDDIO; it fails where PU never does
.meas tran late_vdd_release_vddio FIND v(vddio_d) WHEN par('100 * v(pu_d) / max(v(vddio_d), 1m)')=90 RISE=1 FROM={t_late_ramp}
* vddio_return: PD before VDDIO falls, the highest PD while PU is below 90 % of VDDIO, and both
* gates once VDDIO is back, all in percent of their own supply
.meas tran return_pd_before_pct FIND par('100 * v(pd_e) / v(vdd_e)') AT=0.9u
.meas tran return_pu_after_pct FIND par('100 * v(pu_e) / max(v(vddio_e), 1m)') AT=19.9u
.meas tran return_pd_after_pct FIND par('100 * v(pd_e) / v(vdd_e)') AT=19.9u
.meas tran dip_pd_before_pct FIND par('100 * v(pd_f) / v(vdd_f)') AT=0.9u

.control
set num_threads=1
run
* The overlap is formed from the saved waves rather than in a .meas expression, whose step
* where PU crosses 90 % of VDDIO the time step control would try to follow.
let pull_up_on = v(pu_e) lt 0.9 * v(vddio_e)
let return_overlap = pull_up_on * 100 * v(pd_e) / v(vdd_e)
let return_overlap_pct = vecmax(return_overlap)
let dip_pull_up_on = v(pu_f) lt 0.9 * v(vddio_f)
let dip_overlap = dip_pull_up_on * 100 * v(pd_f) / v(vdd_f)
let dip_overlap_pct = vecmax(dip_overlap)
print return_overlap_pct dip_overlap_pct
* ends the batch run here, which would otherwise run the analysis a second time
quit
.endc
.end
