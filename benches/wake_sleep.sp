* wake_sleep: pulse 1 us and 2 us after enable from the settled sleep
.param code=8 amp=0.25 tstep=300n awake=1 ten=100n tsel=0 tfire=1 thold=1
.include ../spice/ilmara.sp
.include fixture.sp
.include preamp_step.sp

.control
save v(out) v(xdut.xch.vref)

* steady state, enabled at the operating point
tran 2n 650n
wrdata wake_ref.txt v(out) v(xdut.xch.vref)
destroy all

* The operating point with en low is the end of a sleep of any length, with
* every plate and well where leakage leaves it. en rises at 100 ns.
alterparam awake=0
alterparam tstep=2.1u
reset
tran 2n 2.45u
wrdata wake_2us.txt v(out) v(xdut.xch.vref)
destroy all

alterparam tstep=1.1u
reset
tran 2n 1.45u
wrdata wake_1us.txt v(out) v(xdut.xch.vref)
.endc
.end
