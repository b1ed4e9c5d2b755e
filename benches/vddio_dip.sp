* VDDIO lost or dipping with VDD up: the whole pre-driver into a stand-in output stage
.param vddio_dip = 0.0

Vvss vss 0 0
Vvdd vdd 0 {vdd}
Vvddio vddio 0 PWL(0 {vddio} 1u {vddio} 2u {vddio_dip} 5u {vddio_dip} 15u {vddio})
Vd d 0 PWL(0 0 3u 0 3.05u {vdd})

Xlevelup d y vdd vddio vss dovetail_levelup
Xtaper_hv y pu vdd vddio vss dovetail_taper_hv
Xdelay y yd vdd vddio vss dovetail_delay_fixed
Xtaper_lv yd pd vdd vddio vss dovetail_taper_lv

* stand-in output stage: the kit's 16 mA pull-up, a thin-oxide pull-down under a cascode on VDD,
* read at the sources
Vpu_source vddio pu_source 0
Xpull_up out pu pu_source vddio sg13_hv_pmos w=6.66u l=0.60u m=16
Xcascode out vdd mid vss sg13_hv_nmos w=4u l=0.45u m=240
Xpull_down mid pd pd_source vss sg13_lv_nmos w=4u l=0.13u m=10
Vpd_source pd_source vss 0
Cpad out vss 10p

.tran 2n 20u 0 10n

.meas tran pd_before_pct FIND par('100 * v(pd) / v(vdd)') AT=0.9u
.meas tran pu_after_pct FIND par('100 * v(pu) / v(vddio)') AT=19.9u
.meas tran pd_after_pct FIND par('100 * v(pd) / v(vdd)') AT=19.9u

.control
set num_threads=1
run
* Time during which the pull-up is on (PU below 90 % of VDDIO) while the pull-down still is
* (PD above 10 % of VDD). It is integrated from the saved waves, because a .meas expression
* with a step at those levels would make the time step control chase it.
let both_on = (v(pu) lt 0.9 * v(vddio)) * (v(pd) gt 0.1 * v(vdd))
meas tran overlap_t INTEG both_on FROM=0.5u TO=20u
let overlap_ns = overlap_t * 1e9
print overlap_ns
quit
.endc
.end
