* injection: test charge into a charge-sensitive preamplifier, and the test bus
.param code=8 awake=1 ten=0 tsel=0 tfire=300n thold=3u
.include ../spice/ilmara.sp
.include fixture.sp

* ------------------------------------------------------------------------------
* Charge-sensitive preamplifier: 1 pF feedback, 50 us decay, 0.8 V virtual ground
* ------------------------------------------------------------------------------
vground pground 0 0.8
epre    pre     0 pground qinj 1e5
cfb     qinj    pre 1p
rfb     qinj    pre 50meg
rpre    pre     in 1k

.control
save v(pre) v(out) v(xdut.vref) v(tbus) v(xdut.node1) v(xdut.node2) v(xdut.node3)
tran 0.5n 4u
meas tran pre_before avg v(pre) from=200n to=290n
meas tran pre_high avg v(pre) from=1.5u to=2.0u
meas tran pre_after avg v(pre) from=3.6u to=3.8u
meas tran vref_at avg v(xdut.vref) from=200n to=290n
let q_rise = -(pre_high - pre_before) * 1p * 1e15
let q_fall = -(pre_after - pre_high) * 1p * 1e15
let q_expected = -0.2p * vref_at * 1e15
echo "q_rise_fc = $&q_rise"
echo "q_fall_fc = $&q_fall"
echo "q_expected_fc = $&q_expected"
wrdata injection.txt v(out)
destroy all

* test bus: each selection against the node that it should reach
alterparam tfire=1
alterparam tsel=1
reset
op
let bus_err_1 = abs(v(tbus) - v(xdut.node1)) * 1e3
echo "bus_err_1_mv = $&bus_err_1"
destroy all
alterparam tsel=2
reset
op
let bus_err_2 = abs(v(tbus) - v(xdut.node2)) * 1e3
echo "bus_err_2_mv = $&bus_err_2"
destroy all
alterparam tsel=3
reset
op
let bus_err_3 = abs(v(tbus) - v(xdut.node3)) * 1e3
echo "bus_err_3_mv = $&bus_err_3"
destroy all
alterparam tsel=0
reset
op
let bus_off = v(tbus) * 1e3
echo "bus_off_mv = $&bus_off"
.endc
.end
