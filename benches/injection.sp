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

* ------------------------------------------------------------------------------
* Replica of Cinj stepped by 1 V into a second virtual ground: Cinj at this corner
* ------------------------------------------------------------------------------
vstep   cstep   0 pulse(0 1 300n 2n 2n 10u 20u)
xcrep   rvg     cstep cap_cmim w=11.55e-6 l=11.55e-6 m=1
erep    rpre    0 pground rvg 1e5
cfrep   rvg     rpre 1p
rfrep   rvg     rpre 50meg

.control
save v(pre) v(rpre) v(out) v(xdut.vref) v(tbus) v(xdut.node1) v(xdut.node2) v(xdut.node3)
tran 0.5n 4u
meas tran pre_before avg v(pre) from=200n to=290n
meas tran pre_high avg v(pre) from=1.5u to=2.0u
meas tran pre_after avg v(pre) from=3.6u to=3.8u
meas tran vref_at avg v(xdut.vref) from=200n to=290n
meas tran rep_before avg v(rpre) from=200n to=290n
meas tran rep_high avg v(rpre) from=1.5u to=2.0u
meas tran out_before avg v(out) from=200n to=290n
meas tran out_peak max v(out) from=300n to=1.5u
let q_rise = -(pre_high - pre_before) * 1p * 1e15
let q_fall = -(pre_after - pre_high) * 1p * 1e15
let cinj_ff = (rep_before - rep_high) * 1p * 1e15
let q_expected = -cinj_ff * vref_at
echo "q_rise_fc = $&q_rise"
echo "q_fall_fc = $&q_fall"
echo "cinj_ff = $&cinj_ff"
echo "q_expected_fc = $&q_expected"
let q_ratio = q_rise / q_expected
echo "q_ratio = $&q_ratio"
let out_pulse = out_peak - out_before
echo "out_pulse_v = $&out_pulse"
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
destroy all

* charge on qinj while the channel wakes from a discharged sleep with fire low
alterparam tsel=0
alterparam awake=0
alterparam ten=100n
reset
save v(pre)
tran 1n 2.5u uic
meas tran pre_sleep avg v(pre) from=50n to=90n
meas tran pre_awake avg v(pre) from=2.3u to=2.5u
let q_wake = abs(pre_awake - pre_sleep) * 1p * 1e15
echo "q_wake_fc = $&q_wake"
.endc
.end
