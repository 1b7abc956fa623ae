* diff_ac: differentiator transfer at code 8 into the output amplifier input
vdd   vdd  0 {vdd}
vref  vref 0 {vdd * 16 / 30}
vin   in   0 dc 0.8 ac 1
vt    t    0 {vdd}
xdiff in out vref 0 0 0 t t t t 0 vdd 0 differentiator
xwire out 0 cparasitic c=20f
cgate out 0 0.3p

.control
ac dec 40 10 1g
let mag = abs(v(out))
meas ac k find mag at=10
meas ac f_pole when mag=0.7071
let tau_d = 1 / (2 * pi * f_pole) * 1e9
echo "tau_d_ns = $&tau_d"
let k_inv = 1 / k
echo "k_inverse = $&k_inv"
let kz = k * sqrt(2)
meas ac f_zero when mag=kz
let tau_pz = 1 / (2 * pi * f_zero) * 1e6
echo "rpz_cd_us = $&tau_pz"
.endc
.end
