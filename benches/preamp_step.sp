* ------------------------------------------------------------------------------
* preamp_step.sp: preamplifier output as a step with a 50 us decay
* ------------------------------------------------------------------------------
* Step of amp volts at tstep with a 5 ns edge, through the 1 kOhm source. The
* injection input is held at the preamplifier's virtual ground.
bpre  pre  0 v = 0.8 + amp * (time > tstep ? min((time - tstep) / 5n, 1) * exp(-(time - tstep) / 50u) : 0)
rpre  pre  in 1k
vqinj qinj 0 0.8
