* test_charge: test charge of test_access against Cinj and its hold level
* ------------------------------------------------------------------------------
* test_charge.sp  charge on qinj at the rising edge of fire
* ------------------------------------------------------------------------------

* ---- supplies and logic ------------------------------------------------------
vdd     vdd     0       {vdd}
vdvdd   dvdd    0       {dvdd}
vfire   fire_s  0       pulse(0 {dvdd} 1u 2n 2n 2u 1)
rfire   fire_s  fire_in 1k
xls     fire_in fire fire_b dvdd vdd 0 level_shifter

* ---- block: bus open, nodes at the preamplifier's 0.8 V baseline ---------------
vnode   node    0       0.8
xdut    fire fire_b 0 vdd 0 vdd node node node qinj tbus rest vdd 0 test_access
xrest   rest    vdd     0       rest_divider
rbus    tbus    0       1meg

* qinj into an ideal virtual ground, whose current is integrated
vq      qinj    0       0.8

* ---- replica of Cinj stepped by 1 V into a second virtual ground ---------------
* The step has 20 ns edges. With 2 ns edges the integrated current read up to
* 0.4% below the model's 201.95 fF, by an amount that moved with the time step.
vstep   cstep   0       pulse(0 1 1u 20n 20n 2u 1)
xcrep   rvg     cstep   cap_cmim w=11.55e-6 l=11.55e-6 m=1
vrvg    rvg     0       0.8

* The default trtol of 7 read the charge of the fast plate edge 0.45% low, by an
* amount that moved with the time step. With trtol=1 it holds within 0.05%.
.option trtol=1

.control
save i(vq) i(vrvg) v(xdut.hold)
tran 1n 1.6u

* hold level over the 40 ns before the edge, charges over 500 ns after it
meas tran hold_v avg v(xdut.hold) from=0.95u to=0.99u
meas tran q_test integ i(vq) from=0.99u to=1.5u
meas tran q_unit integ i(vrvg) from=0.99u to=1.5u
let q_test_fc = -q_test * 1e15
let cinj_ff = q_unit * 1e15
let q_ratio = -q_test / (q_unit * hold_v)
echo "hold_v = $&hold_v"
echo "q_test_fc = $&q_test_fc"
echo "cinj_ff = $&cinj_ff"
echo "q_ratio = $&q_ratio"
.endc
.end
