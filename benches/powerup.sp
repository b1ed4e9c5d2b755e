* power-up and supply loss at PU: dovetail_levelup into dovetail_taper_hv on the PU load
* Three copies of the pull-up path, each on supplies of its own:
*   ramp_100n, ramp_10u  VDD at 0 V and D at 0 V while VDDIO ramps from 0 V in 100 ns or 10 us
*   brownout             the second review's case 1 seen at PU: D = 1, then VDD and D fall by 2.1 us;
*                        50 ns later VDDIO falls to 1 V in 100 ns, stays 1 us, and ramps back over 10 us
.param t_ramp = 10n
.param vddio_dip = 1.0
.param t_return = {3.25u + (1.5 - vddio_dip) / (vddio - vddio_dip) * 10u}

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

.tran 2n 20u 0 10n

* lowest PU of each copy in percent of its VDDIO, over the time its VDDIO is above 1.5 V
* (for brownout, after VDD is lost)
.meas tran pu_min_100n_pct MIN par('v(vddio_a) > 1.5 ? 100 * v(pu_a) / max(v(vddio_a), 1m) : 1000')
.meas tran pu_min_10u_pct MIN par('v(vddio_b) > 1.5 ? 100 * v(pu_b) / max(v(vddio_b), 1m) : 1000')
.meas tran pu_min_pct MIN par('min(v(vddio_a) > 1.5 ? 100 * v(pu_a) / max(v(vddio_a), 1m) : 1000, v(vddio_b) > 1.5 ? 100 * v(pu_b) / max(v(vddio_b), 1m) : 1000)')
.meas tran brownout_pu_before_pct FIND par('100 * v(pu_c) / max(v(vddio_c), 1m)') AT=1.9u
.meas tran brownout_pu_min_pct MIN par('100 * v(pu_c) / max(v(vddio_c), 1m)') FROM={t_return} TO=20u

.control
set num_threads=1
run
* ends the batch run here, which would otherwise run the analysis a second time
quit
.endc
.end
