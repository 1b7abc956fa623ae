int_step: step response of one integrator into its next stage
* ------------------------------------------------------------
* int_step.sp   integrator step response at code 8
* ------------------------------------------------------------

* ------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------
vsup    vdd     0      {vdd}
ven     en      0      {vdd}
venb    en_b    0      0
ibias1  ibias1  0      10u
ibias2  ibias2  0      10u

* ------------------------------------------------------------
* Source, 0.2 V step through 1 kOhm
* ------------------------------------------------------------
vstep   src     0      pulse(0.8 1.0 0.5u 5n 5n 10u 20u)
rsrc    src     in     1k

* ------------------------------------------------------------
* Integrator under test and its next stage, code 8
* ------------------------------------------------------------
xfirst  in      out1   ibias1 en en_b 0 0 0 vdd vdd vdd vdd 0 vdd 0 integrator
xsecond out1    out2   ibias2 en en_b 0 0 0 vdd vdd vdd vdd 0 vdd 0 integrator

* Wire loads are estimates for the routed channel.
xwire1  out1    0      cparasitic C=20f
xwire2  out2    0      cparasitic C=20f

* ------------------------------------------------------------
* Differentiator load
* ------------------------------------------------------------
xdiff   out2    dnode  vref   0 0 0 vdd vdd vdd vdd 0 vdd 0 differentiator
vref    vref    0      {vdd * 16 / 30}

.control
save v(in) v(out1)
tran 0.2n 3u 0 0.5n
wrdata int_step.txt v(out1)

* ------------------------------------------------------------
* Figures
* ------------------------------------------------------------
meas tran vin_dc   find v(in)   at=0.45u
meas tran vout_dc  find v(out1) at=0.45u
meas tran vout_end avg  v(out1) from=2.8u to=3u
meas tran vout_pk  max  v(out1) from=0.5u to=3u

let overshoot = 100*(vout_pk - vout_end)/(vout_end - vout_dc)
let shift     = 1000*(vout_dc - vin_dc)
echo "overshoot_pct = $&overshoot"
echo "dc_shift_mv = $&shift"
.endc
.end
