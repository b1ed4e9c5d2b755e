* dovetail_levelup brownout: a Y = 1 state through a loss of VDD and a dip of VDDIO
* VDD and A fall together by 2.1 us. 50 ns later VDDIO falls to 1 V in 100 ns, stays there for 1 us and ramps back to its corner value over 10 us.
.param vddio_dip = 1.0
.param t_return = {3.25u + (1.5 - vddio_dip) / (vddio - vddio_dip) * 10u}

Vvdd vdd 0 PWL(0 {vdd} 2u {vdd} 2.1u 0)
Vvddio vddio 0 PWL(0 {vddio} 2.15u {vddio} 2.25u {vddio_dip} 3.25u {vddio_dip} 13.25u {vddio} 20u {vddio})
Va a 0 PWL(0 0 0.2u 0 0.25u {vdd} 2u {vdd} 2.1u 0)
Xdut a y vdd vddio 0 dovetail_levelup
Cload y 0 10f

* the step cap keeps the input edge from stalling the solver at node an
.tran 2n 20u 0 10n
.meas tran y_before FIND par('100 * v(y) / v(vddio)') AT=1.9u
.meas tran y_max_pct MAX par('100 * v(y) / v(vddio)') FROM={t_return} TO=20u
.meas tran y_final_pct FIND par('100 * v(y) / v(vddio)') AT=20u
.end
