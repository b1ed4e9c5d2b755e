* VDD lost with D = 1 while VDDIO waits below its working level, seen at PU
.param vddio_wait = 1.5

Vvss vss 0 0
Vvdd vdd 0 PWL(0 {vdd} 2u {vdd} 2.1u 0)
Vvddio vddio 0 PWL(0 0 10n 0 1.01u {vddio_wait} 3u {vddio_wait} 13u {vddio})
Vd d 0 PWL(0 {vdd} 2u {vdd} 2.1u 0)

Xlevelup d y vdd vddio vss dovetail_levelup
Xtaper_hv y pu vdd vddio vss dovetail_taper_hv
Xload vddio pu vddio vddio sg13_hv_pmos w=6.66u l=0.60u m=16

.tran 2n 14u 0 10n

* PU in percent of VDDIO before VDD is lost, and its lowest value from the end of the wait on
.meas tran pu_before_pct FIND par('100 * v(pu) / max(v(vddio), 1m)') AT=1.9u
.meas tran pu_min_pct MIN par('100 * v(pu) / max(v(vddio), 1m)') FROM=3u TO=14u

.control
set num_threads=1
run
quit
.endc
.end
