* channel_pulse: response of the drawn channel to a preamplifier step at code 8
* ------------------------------------------------------------------------------
* channel_pulse.sp: drawn channel and its rest divider, pulse at code 8
* ------------------------------------------------------------------------------
.param code=8 amp=0.25 tstep=200n awake=1 ten=0 tsel=0 tfire=1 thold=1

* the top level of spice/ilmara.sp, around the drawn channel
.subckt ilmara in out qinj tbus iref en trim0 trim1 trim2 trim3 tsel0 tsel1 fire
+ vdd dvdd vss
xch   in out qinj rest tbus iref en trim0 trim1 trim2 trim3 tsel0 tsel1 fire vdd dvdd vss
+ channel
xrest rest vdd vss rest_divider
xw_rest rest vss cparasitic c=20f
.ends ilmara

.include fixture.sp
.include preamp_step.sp

.control
save v(out) v(in) v(xdut.xch.vref)
tran 2n 2u
wrdata pulse.txt v(out) v(xdut.xch.vref)
.endc
.end
