* Behavioural cells with a known answer: an ideal switch on A charges Y through
* 10 kohm from VDDIO and discharges it through 4 kohm to VSS.

.subckt rc_buffer A Y VDD VDDIO VSS
bon on VSS v = 0.5 * (1 + tanh((v(A) - 0.5 * v(VDD)) / 1m))
bup VDDIO Y i = v(on) * (v(VDDIO) - v(Y)) / 10k
bdown Y VSS i = (1 - v(on)) * (v(Y) - v(VSS)) / 4k
cin A VSS 5f
rleak VDD VSS 1meg
.ends rc_buffer

.subckt rc_inverter A Y VDD VDDIO VSS
bon on VSS v = 0.5 * (1 - tanh((v(A) - 0.5 * v(VDD)) / 1m))
bup VDDIO Y i = v(on) * (v(VDDIO) - v(Y)) / 10k
bdown Y VSS i = (1 - v(on)) * (v(Y) - v(VSS)) / 4k
cin A VSS 5f
rleak VDD VSS 1meg
.ends rc_inverter
