* pileup: two steps 10 us apart, a second pulse 1 us after a first, a 2x overload
.param code=8 awake=1 ten=0 tsel=0 tfire=1 thold=1
.param a1=0.5 t1=2u a2=0 t2=12u
.include ../spice/ilmara.sp
.include fixture.sp

* ------------------------------------------------------------------------------
* Preamplifier: two steps, each with a 5 ns edge and a 50 us decay
* ------------------------------------------------------------------------------
bpre  pre  0 v = 0.8
+ + a1 * (time > t1 ? min((time - t1) / 5n, 1) * exp(-(time - t1) / 50u) : 0)
+ + a2 * (time > t2 ? min((time - t2) / 5n, 1) * exp(-(time - t2) / 50u) : 0)
rpre  pre  in 1k
vqinj qinj 0 0.8

.control
save v(out) v(xdut.xch.node1) v(xdut.xch.node2)

* two full-scale steps 10 us apart
alterparam a1=0.5
alterparam a2=0.5
alterparam t2=12u
reset
tran 2n 80u
wrdata pileup_10us.txt v(out) v(xdut.xch.node1) v(xdut.xch.node2)
destroy all

* a second full-scale pulse 1 us after the first
alterparam t2=3u
reset
tran 2n 20u
wrdata pileup_1us.txt v(out) v(xdut.xch.node1) v(xdut.xch.node2)
destroy all

* one full-scale step, the reference for both
alterparam a2=0
reset
tran 2n 20u
wrdata single.txt v(out) v(xdut.xch.node1) v(xdut.xch.node2)
destroy all

* 2x overload step
alterparam a1=1.0
reset
tran 2n 80u
wrdata overload.txt v(out) v(xdut.xch.node1) v(xdut.xch.node2)
.endc
.end
