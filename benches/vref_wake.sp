vref_wake
* ---------------------------------------------------------------------------
* vref_wake.sp   VREF wake-up from a discharged sleep
* ---------------------------------------------------------------------------

* ---- supplies and enable ---------------------------------------------------
* en rises at 1 us with a 5 ns edge, after the sleep state has settled.
vdd      vdd      0        {vdd}
ven      en       0        pwl(0 0 1u 0 1.005u {vdd})
ven_b    en_b     0        pwl(0 {vdd} 1u {vdd} 1.005u 0)

* ---- external iref sink ----------------------------------------------------
iset     vdd      sink_c   10u
xsink_cd sink_c   sink_c   sink_g   0      sg13_hv_nmos w=10u l=2u ng=1 m=1
xsink_d  sink_g   sink_g   0        0      sg13_hv_nmos w=10u l=2u ng=1 m=1
xsink_c  iref     sink_c   sink_m   0      sg13_hv_nmos w=10u l=2u ng=1 m=1
xsink_o  sink_m   sink_g   0        0      sg13_hv_nmos w=10u l=2u ng=1 m=1
c_pin    iref     0        1p

* ---- cells under test ------------------------------------------------------
xbias    iref en en_b vref_raw ib_int1 ib_int2 ib_ota ib_vref vdd 0 bias
xbuffer  vref_raw out out ib_vref en en_b vdd 0 vref_buffer

* ---- block bias loads ------------------------------------------------------
xload1   ib_int1  ib_int1  vdd      vdd    sg13_hv_pmos w=10u l=1u ng=1 m=1
xload2   ib_int2  ib_int2  vdd      vdd    sg13_hv_pmos w=10u l=1u ng=1 m=1
xload3   ib_ota   ib_ota   vdd      vdd    sg13_hv_pmos w=10u l=1u ng=1 m=1

* ---- wire loads ------------------------------------------------------------
c_raw    vref_raw 0        50f
c_ib     ib_vref  0        50f
c_wire   out      0        1p

* ---- Rd and Rg networks ----------------------------------------------------
* The output amplifier is modelled as following VREF with a 0.1 us lag.
rd       out      diff     2.63k
cd       diff     0        16p
rg       out      fb       2k
c_fb     fb       0        0.5p
rf       fb       amp_out  18k
r_lag    out      out_lag  100k
c_lag    out_lag  0        1p
e_amp    amp_out  0        out_lag  0      1

* ---- discharged sleep ------------------------------------------------------
.ic v(out)=0 v(diff)=0 v(fb)=0 v(out_lag)=0 v(vref_raw)=0
+   v(xbuffer.drive)=0 v(xbuffer.shunt)=0 v(xbuffer.tail)=0 v(xbuffer.mirror)=0

.control
tran 2n 7u
let err = abs(v(out)-v(out)[length(v(out))-1])*1e3
meas tran vref_v     find v(out) at=7u
meas tran r0p3       find err    at=1.3u
meas tran r0p5       find err    at=1.5u
meas tran r1         find err    at=2u
meas tran r2         find err    at=3u
meas tran t_settle   when err=1  fall=last
let t_1mv_us = (t_settle-1u)*1e6

* Slowest time constant from the decay between 0.3 and 0.5 us after en.
let tau_ns = 200/ln(r0p3/r0p5)

echo "vref_v = $&vref_v"
echo "residual_0p5us_mv = $&r0p5"
echo "residual_1us_mv = $&r1"
echo "residual_2us_mv = $&r2"
echo "settle_1mv_us = $&t_1mv_us"
echo "tau_ns = $&tau_ns"
.endc
.end
