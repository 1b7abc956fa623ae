bias_wake
* ------------------------------------------------------------------------------
* bias_wake.sp: bias block waking from a discharged sleep
* ------------------------------------------------------------------------------
.param ten=100n

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------
vdd    vdd   0     {vdd}
vdvdd  dvdd  0     {dvdd}
vhalf  half  0     {vdd / 2}

* en at dvdd through 1 kOhm with 2 ns edges, shifted as in the channel
ven    en_s  0     pulse(0 {dvdd} {ten} 2n 2n 1 2)
ren    en_s  en    1k
xls_en en    en_h  en_hb dvdd vdd 0 level_shifter

* ------------------------------------------------------------------------------
* Reference current sink, cascoded, stays on in sleep
* ------------------------------------------------------------------------------
.include iref_sink.sp
c_pin  iref  0     1p

* ------------------------------------------------------------------------------
* Block under test and its loads
* ------------------------------------------------------------------------------
xbias   iref en_h en_hb vref_raw ib_int1 ib_int2 ib_ota ib_vref vdd 0 bias
xbuffer vref_raw vref vref ib_vref en_h en_hb vdd 0 vref_buffer

xload1  ib_int1  ib_int1  vdd      vdd    sg13_hv_pmos w=10u l=1u ng=1 m=1
xload2  ib_int2  ib_int2  vdd      vdd    sg13_hv_pmos w=10u l=1u ng=1 m=1
xload3  ib_ota   ib_ota   vdd      vdd    sg13_hv_pmos w=10u l=1u ng=1 m=1

* wire loads
c_raw   vref_raw 0        50f
c_ib    ib_vref  0        50f
c_en    en_h     0        40f
c_enb   en_hb    0        40f
c_wire  vref     0        1p

* Rd and Rg on the buffer, the output amplifier following VREF with a 0.1 us lag
rd      vref     diff     2.63k
cd      diff     0        16p
rg      vref     fb       2k
c_fb    fb       0        0.5p
rf      fb       amp_out  18k
r_lag   vref     vref_lag 100k
c_lag   vref_lag 0        1p
e_amp   amp_out  0        vref_lag 0      1

* ------------------------------------------------------------------------------
* Discharged sleep, en rising at ten
* ------------------------------------------------------------------------------
.control
save v(vref_raw) v(xbias.vref_string) v(xbias.bypass) v(half)
tran 0.5n 2.15u uic

meas tran vref_raw_v    find v(vref_raw)          at=2.1u
meas tran vref_string_v find v(xbias.vref_string) at=2.1u
meas tran bypass_end    when v(xbias.bypass)=v(half) fall=1
let error_mv = (vref_raw_v - vref_string_v) * 1e3
let bypass_us = (bypass_end - 100n) * 1e6

echo "vref_raw_error_mv = $&error_mv"
echo "bypass_end_us = $&bypass_us"
.endc
.end
