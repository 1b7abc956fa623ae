* vref_loop: VREF buffer loop gain into its channel load
* ----------------------------------------------------------------------------
* vref_loop.sp  VREF buffer loop gain by Tian's method
* ----------------------------------------------------------------------------

* ---- supplies and enable ---------------------------------------------------
vsup     vdd        0          {vdd}
ven      en         0          {vdd}
ven_b    en_b       0          0

* ---- external iref sink ----------------------------------------------------
iset     vdd        sink_c     10u
xsink_cd sink_c     sink_c     sink_g     0      sg13_hv_nmos w=10u l=2u ng=1 m=1
xsink_d  sink_g     sink_g     0          0      sg13_hv_nmos w=10u l=2u ng=1 m=1
xsink_c  iref       sink_c     sink_m     0      sg13_hv_nmos w=10u l=2u ng=1 m=1
xsink_o  sink_m     sink_g     0          0      sg13_hv_nmos w=10u l=2u ng=1 m=1
c_pin    iref       0          1p

* ---- bias and buffer -------------------------------------------------------
xbias    iref en en_b vref_raw ib_int1 ib_int2 ib_ota ib_vref vdd 0 bias
xbuffer  vref_raw out inn ib_vref en en_b vdd 0 vref_buffer

* ---- other bias outputs ----------------------------------------------------
xload1   ib_int1    ib_int1    vdd        vdd    sg13_hv_pmos w=10u l=1u ng=1 m=1
xload2   ib_int2    ib_int2    vdd        vdd    sg13_hv_pmos w=10u l=1u ng=1 m=1
xload3   ib_ota     ib_ota     vdd        vdd    sg13_hv_pmos w=10u l=1u ng=1 m=1

* ---- wire loads ------------------------------------------------------------
c_raw    vref_raw   0          50f
c_ib     ib_vref    0          50f
c_wire   out        0          1p

* ---- Rd and Rg networks ----------------------------------------------------
* The far end of Rf follows the DC level of out through a 1e9 s low pass, so
* the load carries no DC current but is grounded for AC.
rd       out        diff       2.63k
cd       diff       0          16p
rg       out        fb         2k
c_fb     fb         0          0.5p
rf       fb         amp_out    18k
r_dc     out        out_dc     1g
c_dc     out_dc     0          1
e_amp    amp_out    0          out_dc     0      1

* ---- loop break between out and inn ----------------------------------------
v_break  out        inn        dc 0       ac 1
i_break  0          out        dc 0       ac 0

.control
save v(out) v_break#branch

* voltage injection, then current injection
ac dec 40 1k 1g
alter v_break acmag=0
alter i_break acmag=1
ac dec 40 1k 1g

let v1   = ac1.v(out)
let i1   = ac1.v_break#branch
let v2   = v(out)
let i2   = v_break#branch
let loop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf   when loop_db=0 fall=1
meas ac phase find loop_ph when loop_db=0 fall=1
meas ac dc_db find loop_db at=1k
let pm      = 180+phase
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_dc_db = $&dc_db"
.endc
.end
