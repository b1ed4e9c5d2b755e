* static current of one pad lane with both supplies up, D held at 0 and at 1
Vvss vss 0 0

Vvdd_0 vdd_0 0 {vdd}
Vvddio_0 vddio_0 0 {vddio}
Xlevelup_0 vss y_0 vdd_0 vddio_0 vss dovetail_levelup
Xtaper_hv_0 y_0 pu_0 vdd_0 vddio_0 vss dovetail_taper_hv
Xdelay_0 y_0 yd_0 vdd_0 vddio_0 vss dovetail_delay_fixed
Xtaper_lv_0 yd_0 pd_0 vdd_0 vddio_0 vss dovetail_taper_lv
Xpu_load_0 vddio_0 pu_0 vddio_0 vddio_0 sg13_hv_pmos w=6.66u l=0.60u m=16
Xpd_load_0 vss pd_0 vss vss sg13_lv_nmos w=4u l=0.13u m=10

Vvdd_1 vdd_1 0 {vdd}
Vvddio_1 vddio_1 0 {vddio}
Xlevelup_1 vdd_1 y_1 vdd_1 vddio_1 vss dovetail_levelup
Xtaper_hv_1 y_1 pu_1 vdd_1 vddio_1 vss dovetail_taper_hv
Xdelay_1 y_1 yd_1 vdd_1 vddio_1 vss dovetail_delay_fixed
Xtaper_lv_1 yd_1 pd_1 vdd_1 vddio_1 vss dovetail_taper_lv
Xpu_load_1 vddio_1 pu_1 vddio_1 vddio_1 sg13_hv_pmos w=6.66u l=0.60u m=16
Xpd_load_1 vss pd_1 vss vss sg13_lv_nmos w=4u l=0.13u m=10

* The operating point is reached through a short transient, so each latch settles from its
* input rather than from whatever state the DC solver happens to find.
.tran 1n 2u

.meas tran vddio_d0_ua FIND par('-1e6 * i(vvddio_0)') AT=1.99u
.meas tran vddio_d1_ua FIND par('-1e6 * i(vvddio_1)') AT=1.99u
.meas tran vdd_d0_ua FIND par('-1e6 * i(vvdd_0)') AT=1.99u
.meas tran vdd_d1_ua FIND par('-1e6 * i(vvdd_1)') AT=1.99u
.meas tran pu_d0_pct FIND par('100 * v(pu_0) / v(vddio_0)') AT=1.99u
.meas tran pd_d1_pct FIND par('100 * v(pd_1) / v(vdd_1)') AT=1.99u

.control
set num_threads=1
run
quit
.endc
.end
