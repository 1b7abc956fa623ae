* psrr: supply rejection from vdd to out, enabled, code 8
.param code=8 amp=0 tstep=1 awake=1 ten=0 tsel=0 tfire=1 thold=1
.include ../spice/ilmara.sp
.include fixture.sp
.include preamp_step.sp

.control
save v(out)
alter vdd acmag=1
ac dec 20 100 100meg
let gain_db = db(v(out))
wrdata psrr.txt gain_db
meas ac psrr_1khz_db find gain_db at=1k
meas ac psrr_100khz_db find gain_db at=100k
meas ac psrr_1mhz_db find gain_db at=1meg
meas ac psrr_10mhz_db find gain_db at=10meg
let gain_lin = abs(v(out))
meas ac vdd_gain_1khz find gain_lin at=1k
.endc
.end
