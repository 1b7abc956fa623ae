* linearity: peak amplitude at six preamplifier steps, code 8
.param code=8 amp=0.05 tstep=200n awake=1 ten=0 tsel=0 tfire=1 thold=1
.include ../spice/ilmara.sp
.include fixture.sp
.include preamp_step.sp

.control
op
let shift1 = (v(xdut.xch.node1) - v(in)) * 1e3
let shift2 = (v(xdut.xch.node2) - v(xdut.xch.node1)) * 1e3
echo "dc_shift1_mv = $&shift1"
echo "dc_shift2_mv = $&shift2"
destroy all

save v(out)
foreach step 0.05 0.1 0.2 0.3 0.4 0.5
  alterparam amp=$step
  reset
  tran 2n 0.8u
  wrdata step_$step v(out)
  destroy all
end
.endc
.end
