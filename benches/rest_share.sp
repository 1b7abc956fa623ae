* rest_share: one rest divider shared by sixteen test-charge plates
.param tfall=3u
.csparam dvdd_level = {dvdd}

* ------------------------------------------------------------------------------
* Supplies and logic
* ------------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vdvdd  dvdd   0 {dvdd}
vfire  fire_s 0 pulse(0 {dvdd} 1u 2n 2n {tfall - 1u} 1)
vlow   low_s  0 0
vnode  node   0 {vdd * 16 / 30}

* ------------------------------------------------------------------------------
* Shared rest level
* ------------------------------------------------------------------------------
xrest  rest vdd 0 rest_divider
cwire  rest 0 50f

* ------------------------------------------------------------------------------
* Sixteen channels' test access, each qinj into its own virtual ground
* ------------------------------------------------------------------------------
* Channel 1 fires in both runs; channels 2 to 16 fire only in the first, where
* fire_all is tied to fire_s.
rf1   fire_s fin1 1k
xls1  fin1 f1 fb1 dvdd vdd 0 level_shifter
xta1  f1 fb1 0 vdd 0 vdd node node node q1 bus1 rest vdd 0 test_access
vq1   q1 0 0.8
rbus1 bus1 0 1meg
rf2   fire_all fin2 1k
xls2  fin2 f2 fb2 dvdd vdd 0 level_shifter
xta2  f2 fb2 0 vdd 0 vdd node node node q2 bus2 rest vdd 0 test_access
vq2   q2 0 0.8
rbus2 bus2 0 1meg
rf3   fire_all fin3 1k
xls3  fin3 f3 fb3 dvdd vdd 0 level_shifter
xta3  f3 fb3 0 vdd 0 vdd node node node q3 bus3 rest vdd 0 test_access
vq3   q3 0 0.8
rbus3 bus3 0 1meg
rf4   fire_all fin4 1k
xls4  fin4 f4 fb4 dvdd vdd 0 level_shifter
xta4  f4 fb4 0 vdd 0 vdd node node node q4 bus4 rest vdd 0 test_access
vq4   q4 0 0.8
rbus4 bus4 0 1meg
rf5   fire_all fin5 1k
xls5  fin5 f5 fb5 dvdd vdd 0 level_shifter
xta5  f5 fb5 0 vdd 0 vdd node node node q5 bus5 rest vdd 0 test_access
vq5   q5 0 0.8
rbus5 bus5 0 1meg
rf6   fire_all fin6 1k
xls6  fin6 f6 fb6 dvdd vdd 0 level_shifter
xta6  f6 fb6 0 vdd 0 vdd node node node q6 bus6 rest vdd 0 test_access
vq6   q6 0 0.8
rbus6 bus6 0 1meg
rf7   fire_all fin7 1k
xls7  fin7 f7 fb7 dvdd vdd 0 level_shifter
xta7  f7 fb7 0 vdd 0 vdd node node node q7 bus7 rest vdd 0 test_access
vq7   q7 0 0.8
rbus7 bus7 0 1meg
rf8   fire_all fin8 1k
xls8  fin8 f8 fb8 dvdd vdd 0 level_shifter
xta8  f8 fb8 0 vdd 0 vdd node node node q8 bus8 rest vdd 0 test_access
vq8   q8 0 0.8
rbus8 bus8 0 1meg
rf9   fire_all fin9 1k
xls9  fin9 f9 fb9 dvdd vdd 0 level_shifter
xta9  f9 fb9 0 vdd 0 vdd node node node q9 bus9 rest vdd 0 test_access
vq9   q9 0 0.8
rbus9 bus9 0 1meg
rf10   fire_all fin10 1k
xls10  fin10 f10 fb10 dvdd vdd 0 level_shifter
xta10  f10 fb10 0 vdd 0 vdd node node node q10 bus10 rest vdd 0 test_access
vq10   q10 0 0.8
rbus10 bus10 0 1meg
rf11   fire_all fin11 1k
xls11  fin11 f11 fb11 dvdd vdd 0 level_shifter
xta11  f11 fb11 0 vdd 0 vdd node node node q11 bus11 rest vdd 0 test_access
vq11   q11 0 0.8
rbus11 bus11 0 1meg
rf12   fire_all fin12 1k
xls12  fin12 f12 fb12 dvdd vdd 0 level_shifter
xta12  f12 fb12 0 vdd 0 vdd node node node q12 bus12 rest vdd 0 test_access
vq12   q12 0 0.8
rbus12 bus12 0 1meg
rf13   fire_all fin13 1k
xls13  fin13 f13 fb13 dvdd vdd 0 level_shifter
xta13  f13 fb13 0 vdd 0 vdd node node node q13 bus13 rest vdd 0 test_access
vq13   q13 0 0.8
rbus13 bus13 0 1meg
rf14   fire_all fin14 1k
xls14  fin14 f14 fb14 dvdd vdd 0 level_shifter
xta14  f14 fb14 0 vdd 0 vdd node node node q14 bus14 rest vdd 0 test_access
vq14   q14 0 0.8
rbus14 bus14 0 1meg
rf15   fire_all fin15 1k
xls15  fin15 f15 fb15 dvdd vdd 0 level_shifter
xta15  f15 fb15 0 vdd 0 vdd node node node q15 bus15 rest vdd 0 test_access
vq15   q15 0 0.8
rbus15 bus15 0 1meg
rf16   fire_all fin16 1k
xls16  fin16 f16 fb16 dvdd vdd 0 level_shifter
xta16  f16 fb16 0 vdd 0 vdd node node node q16 bus16 rest vdd 0 test_access
vq16   q16 0 0.8
rbus16 bus16 0 1meg
rall   fire_s fire_all 1m
rlow   fire_all low_s 1meg

* The operating point starts from nodesets at the rest state of each shifter's
* outputs and each plate drive's break-before-make pair. Without them it fell
* back to source stepping, after which the transient carried a gmin term that
* the operating point lacked: every hold level drifted about 3 mV from its
* starting value and never came back within 0.1%.
.nodeset v(f1)=0 v(fb1)={vdd} v(f2)=0 v(fb2)={vdd} v(f3)=0 v(fb3)={vdd} v(f4)=0
+ v(fb4)={vdd} v(f5)=0 v(fb5)={vdd} v(f6)=0 v(fb6)={vdd} v(f7)=0 v(fb7)={vdd}
+ v(f8)=0 v(fb8)={vdd} v(f9)=0 v(fb9)={vdd} v(f10)=0 v(fb10)={vdd} v(f11)=0
+ v(fb11)={vdd} v(f12)=0 v(fb12)={vdd} v(f13)=0 v(fb13)={vdd} v(f14)=0
+ v(fb14)={vdd} v(f15)=0 v(fb15)={vdd} v(f16)=0 v(fb16)={vdd}
.nodeset v(xta1.conn)={vdd} v(xta1.dis)=0 v(xta2.conn)={vdd} v(xta2.dis)=0
+ v(xta3.conn)={vdd} v(xta3.dis)=0 v(xta4.conn)={vdd} v(xta4.dis)=0 v(xta5.conn)={vdd}
+ v(xta5.dis)=0 v(xta6.conn)={vdd} v(xta6.dis)=0 v(xta7.conn)={vdd} v(xta7.dis)=0
+ v(xta8.conn)={vdd} v(xta8.dis)=0 v(xta9.conn)={vdd} v(xta9.dis)=0 v(xta10.conn)={vdd}
+ v(xta10.dis)=0 v(xta11.conn)={vdd} v(xta11.dis)=0 v(xta12.conn)={vdd} v(xta12.dis)=0
+ v(xta13.conn)={vdd} v(xta13.dis)=0 v(xta14.conn)={vdd} v(xta14.dis)=0
+ v(xta15.conn)={vdd} v(xta15.dis)=0 v(xta16.conn)={vdd} v(xta16.dis)=0

.control
* ------------------------------------------------------------------------------
* All sixteen plates return at once: recovery of every hold level
* ------------------------------------------------------------------------------
save v(rest) v(xta1.hold) v(xta16.hold)
tran 500n 253.1u
meas tran hold_level find v(xta1.hold) at=0.9u
meas tran rest_level find v(rest) at=0.9u
meas tran hold_low min v(xta1.hold) from=3u to=4u
meas tran rest_low min v(rest) from=3u to=253u
let droop_hold = (hold_level - hold_low) * 1e3
let droop_rest = (rest_level - rest_low) * 1e3
echo "hold_droop_mv = $&droop_hold"
echo "rest_droop_mv = $&droop_rest"
let band = hold_level * 0.999
meas tran back1 when v(xta1.hold)=band cross=last
meas tran back16 when v(xta16.hold)=band cross=last
let back = back1
if back16 > back
  let back = back16
end
let back = (back - 3u) * 1e6
echo "recovery_us = $&back"
meas tran hold_wait find v(xta1.hold) at=253u
let left = (hold_level - hold_wait) / hold_level * 1e6
echo "left_at_wait_ppm = $&left"
destroy all

* ------------------------------------------------------------------------------
* Channel 1 fires, fifteen plates at rest: charge on every other qinj
* ------------------------------------------------------------------------------
* Each charge is taken over the 500 ns after an edge of fire, the window of
* the shaped pulse, and over 20 us after the falling edge for the record.
reset
alter @rall[resistance] = 1e9
save i(vq1) i(vq2) i(vq3) i(vq4) i(vq5) i(vq6) i(vq7) i(vq8) i(vq9) i(vq10) i(vq11)
+ i(vq12) i(vq13) i(vq14) i(vq15) i(vq16)
tran 100n 23.5u
meas tran q_test integ i(vq1) from=0.99u to=1.5u
let q_test_fc = abs(q_test) * 1e15
echo "q_test_fc = $&q_test_fc"
let worst_fast = 0
let worst_slow = 0
foreach k 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran q_rise integ i(vq$k) from=0.99u to=1.5u
  meas tran q_fall integ i(vq$k) from=2.99u to=3.5u
  meas tran q_slow integ i(vq$k) from=2.99u to=23u
  let fast = abs(q_rise) / abs(q_test) * 100
  if abs(q_fall) > abs(q_rise)
    let fast = abs(q_fall) / abs(q_test) * 100
  end
  let slow = abs(q_slow) / abs(q_test) * 100
  if fast > worst_fast
    let worst_fast = fast
  end
  if slow > worst_slow
    let worst_slow = slow
  end
end
echo "crosstalk_pct = $&worst_fast"
echo "crosstalk_slow_pct = $&worst_slow"
destroy all

* ------------------------------------------------------------------------------
* Supply feed-through and thermal noise of a resting hold level, at its qinj
* ------------------------------------------------------------------------------
save i(vq2)
alter vdd acmag=1
ac dec 1 100k 1meg
let q_supply = mag(i(vq2)) / (2 * pi * frequency)
meas ac q_supply_100k find q_supply at=100k
meas ac q_supply_1m find q_supply at=1meg
let e_supply_100k = q_supply_100k * 1m / 1.602e-19
let e_supply_1m = q_supply_1m * 1m / 1.602e-19
echo "hold_vdd_e_per_mv_100khz = $&e_supply_100k"
echo "hold_vdd_e_per_mv_1mhz = $&e_supply_1m"
destroy all
delete all
noise v(xta2.hold) vdd dec 4 1 1g
let hold_noise_uv = onoise_total * 1e6
let hold_noise_e = onoise_total * 0.2p / 1.602e-19
echo "hold_noise_uv = $&hold_noise_uv"
echo "hold_noise_e = $&hold_noise_e"
.endc
.end
