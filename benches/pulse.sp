* pulse: channel response to a preamplifier step at code 8
.param code=8 amp=0.25 tstep=200n awake=1 ten=0 tsel=0 tfire=1 thold=1
.include ../spice/ilmara.sp
.include fixture.sp
.include preamp_step.sp

.control
save v(out) v(in) v(xdut.xch.vref)
tran 2n 2u
wrdata pulse.txt v(out) v(xdut.xch.vref)
.endc
.end
