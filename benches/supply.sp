* supply: quiescent power enabled, supply current in sleep
.param code=8 amp=0 tstep=1 awake=1 ten=1 tsel=0 tfire=1 thold=1
.include ../spice/ilmara.sp
.include fixture.sp
.include preamp_step.sp

.control
save i(vdd) i(vdvdd) v(vdd) v(dvdd)
tran 2n 2u
meas tran ivdd_on avg i(vdd) from=1.5u to=2u
meas tran idvdd_on avg i(vdvdd) from=1.5u to=2u
meas tran vdd_on avg v(vdd) from=1.5u to=2u
meas tran dvdd_on avg v(dvdd) from=1.5u to=2u
let active = -(ivdd_on * vdd_on + idvdd_on * dvdd_on) * 1e3
echo "active_mw = $&active"
let ivdd_ua = -ivdd_on * 1e6
echo "active_vdd_ua = $&ivdd_ua"
destroy all

* sleep: en held low, read after the bias lines have discharged
alterparam awake=0
reset
tran 20n 30u
meas tran ivdd_off avg i(vdd) from=25u to=30u
meas tran idvdd_off avg i(vdvdd) from=25u to=30u
let sleep = -(ivdd_off + idvdd_off) * 1e6
echo "sleep_ua = $&sleep"
let sleep_dvdd = -idvdd_off * 1e6
echo "sleep_dvdd_ua = $&sleep_dvdd"
.endc
.end
