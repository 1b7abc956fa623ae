* wake_supply: pulse 2 us after enable while vdd recovers from the wake-up step
.param code=8 amp=0.25 tstep=300n awake=1 ten=100n tsel=0 tfire=1 thold=1
.param ineighbours=30m
.include ../spice/ilmara.sp

* ------------------------------------------------------------------------------
* Supply network
* ------------------------------------------------------------------------------
* The regulator holds vdd through 0.1 Ohm at DC and 3.2 Ohm above its loop
* bandwidth (L/R = 0.5 us), with 1 nF of decoupling on the die. Fifteen
* neighbouring channels of 2 mA wake on the same en edge, so the rail droops
* by about 100 mV and recovers with 0.5 us. The reference starts from its
* operating point with the inductor carrying the load. The discharged run
* starts with the decoupling charged to vdd and no current in the inductor.
vreg    vreg    0     {vdd}
rreg_dc vreg    vreg1 0.1
rreg_hf vreg1   vdd   3.1
lreg    vreg1   vdd   1.55u
cdec    vdd     0     1n    ic={vdd}
ineigh  vdd     0     pwl(0 {ineighbours * awake} {ten} {ineighbours * awake} {ten + 50n} {ineighbours})
vdvdd   dvdd    0     {dvdd}

.include dut.sp
.include preamp_step.sp

.control
save v(out) v(xdut.xch.vref) v(vdd) v(xdut.xch.xbias.bypass)

* steady state, enabled at the operating point
tran 2n 650n
wrdata wake_ref.txt v(out) v(xdut.xch.vref)
destroy all

* discharged sleep with the rail at vdd, en rises at 100 ns
alterparam awake=0
alterparam tstep=2.1u
reset
tran 2n 2.45u uic
wrdata wake_2us.txt v(out) v(xdut.xch.vref)
meas tran vdd_min_v min v(vdd) from=100n to=1u
meas tran bypass_end when v(xdut.xch.xbias.bypass)=1.5 fall=1
let bypass_end_us = (bypass_end - 100n) * 1e6
echo "bypass_end_us = $&bypass_end_us"
meas tran vdd_at_bypass_end find v(vdd) when v(xdut.xch.xbias.bypass)=1.5 fall=1
meas tran vdd_at_2us find v(vdd) at=2.1u
.endc
.end
