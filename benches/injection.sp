* injection: test charge into a charge-sensitive preamplifier, and the test bus
.param code=8 awake=1 ten=0 tsel=0 tfire=300n thold=3u
.csparam dvdd_level = {dvdd}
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
save v(pre) v(rpre) v(out) v(xdut.xch.vref) v(tbus) v(xdut.xch.node1) v(xdut.xch.node2) v(xdut.xch.node3)
tran 2n 4u
meas tran pre_before avg v(pre) from=200n to=290n
meas tran pre_high avg v(pre) from=1.5u to=2.0u
meas tran pre_after avg v(pre) from=3.6u to=3.8u
meas tran vref_at avg v(xdut.xch.vref) from=200n to=290n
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
set cinj_kept = "$&cinj_ff"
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
let bus_err_1 = abs(v(tbus) - v(xdut.xch.node1)) * 1e3
echo "bus_err_1_mv = $&bus_err_1"
destroy all
alterparam tsel=2
reset
op
let bus_err_2 = abs(v(tbus) - v(xdut.xch.node2)) * 1e3
echo "bus_err_2_mv = $&bus_err_2"
destroy all
alterparam tsel=3
reset
op
let bus_err_3 = abs(v(tbus) - v(xdut.xch.node3)) * 1e3
echo "bus_err_3_mv = $&bus_err_3"
destroy all
alterparam tsel=0
reset
op
let bus_off = v(tbus) * 1e3
echo "bus_off_mv = $&bus_off"
destroy all

* ------------------------------------------------------------------------------
* Wake from the settled sleep state with fire low
* ------------------------------------------------------------------------------
* The operating point is taken with en low, as on a power-pulsed chip between
* spills, so the always-on rest divider already holds its value. Where that
* operating point only converges through ngspice's transient fallback (ss_hot),
* the hold node and the preamplifier are still settling from it, so en rises
* 20 us later. The charge taken by the preamplifier's 50 MOhm, from pre to the
* 0.8 V virtual ground, is added back.
alterparam tsel=0
alterparam awake=0
alterparam ten=20u
reset
save v(pre)
tran 100n 22.5u
meas tran pre0 find v(pre) at=19.99u
meas tran pre1 avg v(pre) from=22.3u to=22.5u
meas tran area integ v(pre) from=19.99u to=22.4u
let q_wake = abs(1p * (pre1 - pre0) + (area - 0.8 * 2.41u) / 50meg) * 1e15
echo "q_wake_fc = $&q_wake"
destroy all

* ------------------------------------------------------------------------------
* Sleep entry from the settled enabled state with fire low
* ------------------------------------------------------------------------------
* The fixture's en source only rises, so it is altered to fall at 100 ns.
alterparam awake=1
reset
alter @ven[pulse] = [ $&dvdd_level 0 100n 2n 2n 1 2 ]
save v(pre)
tran 5n 2.5u
meas tran pre_enabled avg v(pre) from=50n to=90n
meas tran pre_asleep avg v(pre) from=2.3u to=2.5u
let q_sleep = abs(pre_asleep - pre_enabled) * 1p * 1e15
echo "q_sleep_fc = $&q_sleep"
destroy all

* ------------------------------------------------------------------------------
* Fire held high across sleep entry, wake-up and a controller reset
* ------------------------------------------------------------------------------
* The charge is taken 5 us after the edge, and 20 us after it for the reset, when
* the hold node has recovered, with the charge that the preamplifier's 50 MOhm
* takes to the 0.8 V virtual ground added back.
alterparam awake=1
reset
alter @vfire[pulse] = [ $&dvdd_level $&dvdd_level 0 2n 2n 1 2 ]
alter @ven[pulse] = [ $&dvdd_level 0 100n 2n 2n 1 2 ]
save v(pre)
tran 20n 5.1u
meas tran pre0 find v(pre) at=90n
meas tran pre1 avg v(pre) from=5u to=5.1u
meas tran area integ v(pre) from=90n to=5.05u
let q_sleep_fire = abs(1p * (pre1 - pre0) + (area - 0.8 * 4.96u) / 50meg) * 1e15
echo "q_sleep_fire_fc = $&q_sleep_fire"
destroy all

alterparam awake=0
alterparam ten=20u
reset
alter @vfire[pulse] = [ $&dvdd_level $&dvdd_level 0 2n 2n 1 2 ]
save v(pre)
tran 100n 25.1u
meas tran pre0 find v(pre) at=19.99u
meas tran pre1 avg v(pre) from=25u to=25.1u
meas tran area integ v(pre) from=19.99u to=25.05u
let q_wake_fire = abs(1p * (pre1 - pre0) + (area - 0.8 * 5.06u) / 50meg) * 1e15
echo "q_wake_fire_fc = $&q_wake_fire"
destroy all

* A reset of the controller clears fire: the plate returns to the hold level and
* puts the opposite of the test charge on qinj, against Cinj from the replica.
alterparam awake=1
reset
alter @vfire[pulse] = [ $&dvdd_level 0 100n 2n 2n 1 2 ]
save v(pre) v(rpre) v(xdut.xch.xtest.hold)
tran 50n 20.1u
meas tran hold0 find v(xdut.xch.xtest.hold) at=90n
meas tran pre0 find v(pre) at=90n
meas tran pre1 avg v(pre) from=20u to=20.1u
meas tran area integ v(pre) from=90n to=20.05u
let q_reset = -(1p * (pre1 - pre0) + (area - 0.8 * 19.96u) / 50meg) * 1e15
echo "q_reset_fc = $&q_reset"
meas tran rep0 find v(rpre) at=290n
meas tran rep1 avg v(rpre) from=9.9u to=10u
meas tran rep_area integ v(rpre) from=290n to=9.95u
let cinj_exact = (1p * (rep0 - rep1) + (0.8 * 9.66u - rep_area) / 50meg) * 1e15
let q_reset_ratio = -q_reset / (cinj_exact * hold0)
echo "q_reset_ratio = $&q_reset_ratio"
destroy all

.endc
.end
