* noise: output noise of the channel at code 8, from .noise
.param code=8 amp=0 tstep=1 awake=1 ten=0 tsel=0 tfire=1 thold=1
.include ../spice/ilmara.sp
.include fixture.sp
.include preamp_step.sp
vnoise_ref nref 0 dc 0 ac 1
rnoise_ref nref 0 1meg

.control
noise v(out) vnoise_ref dec 20 1k 1g
setplot noise2
let rms = onoise_total * 1e3
echo "out_rms_mv = $&rms"
.endc
.end
