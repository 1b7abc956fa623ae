* stability: loop gain of the boosters, the output follower and the VREF buffer
* ----------------------------------------------------------------------------
* stability.sp  gain boosters and compound follower of output_amp, VREF buffer
* ----------------------------------------------------------------------------

* ---- supplies and bias ------------------------------------------------------
vsup    vdd     0       {vdd}
vref0   vref0   0       {vdd * 16 / 30}
rref    vref0   vref    10
ibias   ibias   0       10u
ven     en      0       {vdd}
ven_b   en_b    0       0

* ---- closed loop at gain 10 into 10 pF ---------------------------------------
rinp    inp     vref    2.63k
cinp    inp     0       16p
cload   out     0       10p
xdut inp fb fb out vref ibias en en_b vdd 0 output_amp

* ---- injection at the cascode source X and the booster output G ---------------
* Injecting at X gives the booster gain A = v(G)/v(X), injecting at G gives the
* cascode transfer B = v(X)/v(G), and the loop gain is T = -A*B. This is exact
* when X and G couple only to each other, which holds up to the X pole.
ixl     0       xdut.xl     dc 0 ac 0
igl     0       xdut.gl     dc 0 ac 0
ixr     0       xdut.xr     dc 0 ac 0
igr     0       xdut.gr     dc 0 ac 0
* The compound follower's local loop (out, Mfol, y, Mnout) is read the same way,
* from injections at out and at y.
iyf     0       xdut.y      dc 0 ac 0
iof     0       out         dc 0 ac 0


* ---------------------------------------------------------------------------
* VREF buffer loop gain by Tian's method
* ---------------------------------------------------------------------------

* ---- supplies and enable ---------------------------------------------------
ven_r    r_en       0        {vdd}
ven_b_r  r_en_b     0        0

* ---- external iref sink ---------------------------------------------------
iset     vdd      r_sink_c   10u
xsink_cd r_sink_c   r_sink_c   r_sink_g   0      sg13_hv_nmos w=10u l=2u ng=1 m=1
xsink_d  r_sink_g   r_sink_g   0        0      sg13_hv_nmos w=10u l=2u ng=1 m=1
xsink_c  r_iref     r_sink_c   r_sink_m   0      sg13_hv_nmos w=10u l=2u ng=1 m=1
xsink_o  r_sink_m   r_sink_g   0        0      sg13_hv_nmos w=10u l=2u ng=1 m=1
c_pin    r_iref     0        1p

* ---- cells under test ------------------------------------------------------
xbias    r_iref r_en r_en_b r_vref_raw r_ib_int1 r_ib_int2 r_ib_ota r_ib_vref vdd 0 bias
xbuffer  r_vref_raw r_out r_inn r_ib_vref r_en r_en_b vdd 0 vref_buffer

* ---- block bias loads ------------------------------------------------------
xload1   r_ib_int1  r_ib_int1  vdd      vdd    sg13_hv_pmos w=10u l=1u ng=1 m=1
xload2   r_ib_int2  r_ib_int2  vdd      vdd    sg13_hv_pmos w=10u l=1u ng=1 m=1
xload3   r_ib_ota   r_ib_ota   vdd      vdd    sg13_hv_pmos w=10u l=1u ng=1 m=1

* ---- wire loads ------------------------------------------------------------
c_raw    r_vref_raw 0        50f
c_ib     r_ib_vref  0        50f
c_wire   r_out      0        1p

* ---- Rd and Rg networks ----------------------------------------------------
* The far end of Rf follows the DC level of r_out through a 1e9 s low pass, so
* the load carries no DC current but is grounded for AC.
rd       r_out      r_diff     2.63k
cd       r_diff     0        16p
rg       r_out      r_fb       2k
c_fb     r_fb       0        0.5p
rf       r_fb       r_amp_out  18k
r_dc     r_out      r_out_dc   1g
c_dc     r_out_dc   0        1
e_amp    r_amp_out  0        r_out_dc   0      1

* ---- loop break ------------------------------------------------------------
v_break  r_out      r_inn      dc 0     ac 1
i_break  0        r_out      dc 0     ac 0

.control
save xdut.xl xdut.gl xdut.xr xdut.gr xdut.y out r_out v_break#branch

alter ixl acmag=1
ac dec 40 1k 10g
alter ixl acmag=0
alter igl acmag=1
ac dec 40 1k 10g
alter igl acmag=0
alter ixr acmag=1
ac dec 40 1k 10g
alter ixr acmag=0
alter igr acmag=1
ac dec 40 1k 10g
alter igr acmag=0
alter iof acmag=1
ac dec 40 1k 10g
alter iof acmag=0
alter iyf acmag=1
ac dec 40 1k 10g
alter iyf acmag=0
let loop = -(ac5.v(xdut.y)/ac5.v(out))*(ac6.v(out)/ac6.v(xdut.y))
let loop_db = db(loop)
let loop_deg = 180/pi*ph(loop)
meas ac ugf_fol when loop_db=0
meas ac phase_fol find loop_deg at=ugf_fol
meas ac gain_fol find loop_db at=1k
let pm_follower = 180 + phase_fol

* ---- left booster ------------------------------------------------------------
let loop = -(ac1.v(xdut.gl)/ac1.v(xdut.xl))*(ac2.v(xdut.xl)/ac2.v(xdut.gl))
let loop_db = db(loop)
let loop_deg = 180/pi*ph(loop)
meas ac ugf_left when loop_db=0
meas ac phase_left find loop_deg at=ugf_left
meas ac gain_left find loop_db at=1k
if phase_left le 0
  let pm_left = 180+phase_left
else
  let pm_left = phase_left-180
end

* ---- right booster -----------------------------------------------------------
let loop = -(ac3.v(xdut.gr)/ac3.v(xdut.xr))*(ac4.v(xdut.xr)/ac4.v(xdut.gr))
let loop_db = db(loop)
let loop_deg = 180/pi*ph(loop)
meas ac ugf_right when loop_db=0
meas ac phase_right find loop_deg at=ugf_right
meas ac gain_right find loop_db at=1k
if phase_right le 0
  let pm_right = 180+phase_right
else
  let pm_right = phase_right-180
end

echo "pm_deg = $&pm_left"
echo "pm_deg = $&pm_right"
echo "pm_deg = $&pm_follower"

ac dec 40 1k 1g
alter v_break acmag=0
alter i_break acmag=1
ac dec 40 1k 1g

* ---- Tian loop gain --------------------------------------------------------
let v1   = ac7.v(r_out)
let i1   = ac7.v_break#branch
let v2   = v(r_out)
let i2   = v_break#branch
let loop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf   when loop_db=0 fall=1
meas ac phase find loop_ph when loop_db=0 fall=1
meas ac dc_db find loop_db at=1k
let pm  = 180+phase
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_dc_db = $&dc_db"
.endc
.end
