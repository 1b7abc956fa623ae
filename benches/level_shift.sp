* level_shift: level shifter delay into the trim3 load of the channel
* ----------------------------------------------------------------------------
* level_shift.sp  dvdd edge to vdd output, both edges
* ----------------------------------------------------------------------------

.csparam half_dvdd = {dvdd / 2}
.csparam half_vdd  = {vdd / 2}

* ---- supplies --------------------------------------------------------------
vsup     vdd      0        {vdd}
vdsup    dvdd     0        {dvdd}

* ---- input at dvdd, 2 ns edges through 1 kOhm --------------------------------
vin      src      0        pulse(0 {dvdd} 20n 2n 2n 98n 200n)
rin      src      in       1k

xdut     in t3 t3_b dvdd vdd 0 level_shifter

* ---- load: the bit-3 pad switches on trim3 in the channel --------------------
* The load is the switches themselves as kit devices, with channel and pad held
* at the preamplifier's 0.8 V baseline (ground for the C2 switches), as in the
* channel at rest. Signoff judges no row whose bench holds a cell without its
* layout, so the integrators and the differentiator are not instantiated.
vbase    base     0        0.8

* both integrators: MTN3, MTP3 and MSW3
xtn1     base     t3       base     0      sg13_hv_nmos w=8u l=0.6u ng=8 m=1
xtp1     base     t3_b     base     vdd    sg13_hv_pmos w=8u l=0.5u ng=8 m=1
xsw1     0        t3       0        0      sg13_hv_nmos w=4u l=0.6u ng=8 m=1
xtn2     base     t3       base     0      sg13_hv_nmos w=8u l=0.6u ng=8 m=1
xtp2     base     t3_b     base     vdd    sg13_hv_pmos w=8u l=0.5u ng=8 m=1
xsw2     0        t3       0        0      sg13_hv_nmos w=4u l=0.6u ng=8 m=1

* differentiator: MSN3 and MSP3
xsn      base     t3       base     0      sg13_hv_nmos w=32u l=0.6u ng=1 m=1
xsp      base     t3_b     base     vdd    sg13_hv_pmos w=32u l=0.5u ng=1 m=1

* wire estimates of the channel on t3 and t3_b
xw_t3    t3       0        cparasitic c=20f
xw_t3b   t3_b     0        cparasitic c=20f

.control
save v(src) v(t3) v(t3_b)
tran 0.02n 220n 0 0.05n

* rising input edge at 21 ns, falling at 121 ns
meas tran t_in_rise  when v(src)=half_dvdd rise=1
meas tran t_in_fall  when v(src)=half_dvdd fall=1
meas tran t_out_rise when v(t3)=half_vdd rise=1
meas tran t_out_fall when v(t3)=half_vdd fall=1
meas tran t_outb_fall when v(t3_b)=half_vdd fall=1
meas tran t_outb_rise when v(t3_b)=half_vdd rise=1

let delay_rise  = (t_out_rise - t_in_rise) * 1e9
let delay_fall  = (t_out_fall - t_in_fall) * 1e9
let delay_b_fall = (t_outb_fall - t_in_rise) * 1e9
let delay_b_rise = (t_outb_rise - t_in_fall) * 1e9
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
echo "delay_b_fall_ns = $&delay_b_fall"
echo "delay_b_rise_ns = $&delay_b_rise"
.endc
.end
