vt_int cint: C_int from a known current ramp, and the reset
* 100 nA (M1's amplification current is 17-85 nA) flows into in throughout.
* rst holds in at ground for 2 us, opens for the ramp, and closes again at 50 us.
* The slope between 4 and 44 us gives the whole capacitance on in: the MIM,
* its wiring and the reset nMOS's drain.
.param iramp=100n
Vrst rst_src 0 PWL(0 {vdd} 2u {vdd} 2.003u 0 50u 0 50.003u {vdd})
Rrst rst_src rst 2k
Iramp 0 in {iramp}
Xint in rst 0 vt_int
.tran 20n 52u 0 100n

* slope over the ramp
.meas tran v_start find v(in) at=4u
.meas tran v_end find v(in) at=44u
.meas tran cint_pf param='1e12*iramp*40u/(v_end-v_start)'

* in with the switch closed again, 2 us after rst rises (the 100 nA still flows)
.meas tran reset_mv find par('1000*v(in)') at=52u
.end
