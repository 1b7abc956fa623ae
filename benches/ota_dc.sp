* ota_dc: output_amp closed-loop DC transfer at gain 10
* ----------------------------------------------------------------------------
* ota_dc.sp  incremental gain of output_amp over the output swing
* ----------------------------------------------------------------------------

* ---- supplies and bias ------------------------------------------------------
vsup    vdd     0       {vdd}
vref0   vref0   0       {vdd * 16 / 30}
rref    vref0   vref    10
ibias   ibias   0       10u
ven     en      0       {vdd}
ven_b   en_b    0       0

* ---- input and load -----------------------------------------------------------
* vinp is swept about the channel's own VREF
vinp    inp     vref0   0
cload   out     0       10p
xdut inp fb fb out vref ibias en en_b vdd 0 output_amp

.control
save out
dc vinp -0.015 0.115 0.5m
let gain = deriv(v(out))
meas dc baseline find v(out) at=0
meas dc gain_base find gain at=0

* worst deviation between baseline - 0.1 V and baseline + 1.1 V
let low = baseline-0.1
let high = baseline+1.1
let inside = (v(out) ge low) & (v(out) le high)
let deviation = 100*abs(gain/gain_base-1)*inside
let worst = vecmax(deviation)
echo "gain_dev_pct = $&worst"
.endc
.end
