* psrr: supply gain from vdd to out and to out - vref, enabled, code 8
.param code=8 amp=0 tstep=1 awake=1 ten=0 tsel=0 tfire=1 thold=1
.include ../spice/ilmara.sp
.include fixture.sp
.include preamp_step.sp

.control
save v(out) v(xdut.xch.vref)
alter vdd acmag=1
ac dec 20 100 100meg

* gain to out, and to out - vref (rel)
let gain_db = db(v(out))
let gain_rel_db = db(v(out) - v(xdut.xch.vref))
wrdata psrr.txt gain_db gain_rel_db
meas ac psrr_1khz_db find gain_db at=1k
meas ac psrr_100khz_db find gain_db at=100k
meas ac psrr_1mhz_db find gain_db at=1meg
meas ac psrr_10mhz_db find gain_db at=10meg
meas ac psrr_rel_1khz_db find gain_rel_db at=1k
meas ac psrr_rel_100khz_db find gain_rel_db at=100k
meas ac psrr_rel_1mhz_db find gain_rel_db at=1meg
meas ac psrr_rel_10mhz_db find gain_rel_db at=10meg
let gain_lin = abs(v(out))
meas ac vdd_gain_1khz find gain_lin at=1k
.endc
.end
