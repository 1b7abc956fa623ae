vref_zout
* ---------------------------------------------------------------------------
* vref_zout.sp   VREF buffer closed-loop output impedance
* ---------------------------------------------------------------------------

* ---- supplies and enable ---------------------------------------------------
vdd      vdd      0        {vdd}
ven      en       0        {vdd}
ven_b    en_b     0        0

* ---- external iref sink ----------------------------------------------------
iset     vdd      sink_c   10u
xsink_cd sink_c   sink_c   sink_g   0      sg13_hv_nmos w=10u l=2u ng=1 m=1
xsink_d  sink_g   sink_g   0        0      sg13_hv_nmos w=10u l=2u ng=1 m=1
xsink_c  iref     sink_c   sink_m   0      sg13_hv_nmos w=10u l=2u ng=1 m=1
xsink_o  sink_m   sink_g   0        0      sg13_hv_nmos w=10u l=2u ng=1 m=1
c_pin    iref     0        1p

* ---- cells under test ------------------------------------------------------
xbias    iref en en_b vref_raw ib_int1 ib_int2 ib_ota ib_vref vdd 0 bias
xbuffer  vref_raw out inn ib_vref en en_b vdd 0 vref_buffer

* ---- block bias loads ------------------------------------------------------
xload1   ib_int1  ib_int1  vdd      vdd    sg13_hv_pmos w=10u l=1u ng=1 m=1
xload2   ib_int2  ib_int2  vdd      vdd    sg13_hv_pmos w=10u l=1u ng=1 m=1
xload3   ib_ota   ib_ota   vdd      vdd    sg13_hv_pmos w=10u l=1u ng=1 m=1

* ---- wire loads ------------------------------------------------------------
c_raw    vref_raw 0        50f
c_ib     ib_vref  0        50f
c_wire   out      0        1p

* ---- Rd and Rg networks ----------------------------------------------------
* The far end of Rf follows the DC level of out through a 1e9 s low pass, so
* the load carries no DC current but is grounded for AC.
rd       out      diff     2.63k
cd       diff     0        16p
rg       out      fb       2k
c_fb     fb       0        0.5p
rf       fb       amp_out  18k
r_dc     out      out_dc   1g
c_dc     out_dc   0        1
e_amp    amp_out  0        out_dc   0      1

* ---- closed loop and test current -----------------------------------------
v_sense  out      inn      0
i_test   0        out      dc 0     ac 1

.control
ac dec 40 10k 100meg
let zout = mag(v(out))
meas ac z1  find zout at=1meg
meas ac z5  find zout at=5meg
meas ac z20 find zout at=20meg
meas ac z30 find zout at=30meg
meas ac zpeak max zout from=10k to=100meg
echo "zout_1mhz_ohm = $&z1"
echo "zout_5mhz_ohm = $&z5"
echo "zout_20mhz_ohm = $&z20"
echo "zout_30mhz_ohm = $&z30"
echo "zout_peak_ohm = $&zpeak"
.endc
.end
