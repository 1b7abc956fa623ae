* ------------------------------------------------------------------------------
* dut.sp: channel under test with its sources and load, supplies apart
* ------------------------------------------------------------------------------
* The including deck supplies vdd and dvdd, drives in and qinj, and sets code
* (trim), awake (1: enabled at the operating point), ten (time at which en
* rises when awake = 0), tsel (test-bus code), tfire and thold (rising edge and
* length of fire).

* ------------------------------------------------------------------------------
* Reference current sink, cascoded, stays on in sleep
* ------------------------------------------------------------------------------
.include iref_sink.sp

* ------------------------------------------------------------------------------
* Logic at dvdd through 1 kOhm, 2 ns edges
* ------------------------------------------------------------------------------
ven    en_s    0 pulse({dvdd * awake} {dvdd} {ten} 2n 2n 1 2)
vtrim0 trim0_s 0 {dvdd * (floor(code / 1) - 2 * floor(code / 2))}
vtrim1 trim1_s 0 {dvdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2_s 0 {dvdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 trim3_s 0 {dvdd * (floor(code / 8) - 2 * floor(code / 16))}
vtsel0 tsel0_s 0 {dvdd * (floor(tsel / 1) - 2 * floor(tsel / 2))}
vtsel1 tsel1_s 0 {dvdd * (floor(tsel / 2) - 2 * floor(tsel / 4))}
vfire  fire_s  0 pulse(0 {dvdd} {tfire} 2n 2n {thold} 1)
ren    en_s    en    1k
rtrim0 trim0_s trim0 1k
rtrim1 trim1_s trim1 1k
rtrim2 trim2_s trim2 1k
rtrim3 trim3_s trim3 1k
rtsel0 tsel0_s tsel0 1k
rtsel1 tsel1_s tsel1 1k
rfire  fire_s  fire  1k

* ------------------------------------------------------------------------------
* Channel and loads
* ------------------------------------------------------------------------------
xdut in out qinj tbus iref en trim0 trim1 trim2 trim3 tsel0 tsel1 fire vdd dvdd 0 ilmara
cload out  0 10p

* The plate drive's break-before-make pair is a loop of two NOR gates, which
* source stepping can flip while vdd ramps: the nodesets start the operating
* point from its state with fire low.
.nodeset v(xdut.xch.xtest.conn)={vdd} v(xdut.xch.xtest.dis)=0
rbus  tbus 0 1meg
cbus  tbus 0 1p
