* loop: output_amp loop gain at its closed-loop gain of 10 into 10 pF
* ----------------------------------------------------------------------------
* loop.sp  output_amp loop gain by Tian's method
* ----------------------------------------------------------------------------

* ---- supplies and bias ------------------------------------------------------
vsup    vdd     0       {vdd}
vref0   vref0   0       {vdd * 16 / 30}
rref    vref0   vref    10
ibias   ibias   0       10u
ven     en      0       {vdd}
ven_b   en_b    0       0

* ---- differentiator source at inp ------------------------------------------
* inp returns to the ideal side of the VREF model. Returned to vref, the 10 Ohm
* would close a second, positive loop around the break through Rf and Rg.
rinp    inp     vref0   2.63k
cinp    inp     0       16p

* ---- load -------------------------------------------------------------------
cload   out     0       10p

* ---- loop break between fb and inn ------------------------------------------
* The probe sits on the Kelvin sense line, where the top level ties inn to fb.
vprobe  inn     fb      dc 0 ac 1
iprobe  0       inn     dc 0 ac 0

xdut inp inn fb out vref ibias en en_b vdd 0 output_amp

.control
save v(inn) i(vprobe)

* voltage injection, then current injection
ac dec 40 10 2g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 2g

let loop = -1/(1-1/(2*(ac1.i(vprobe)*ac2.v(inn)-ac1.v(inn)*ac2.i(vprobe))+ac1.v(inn)+ac2.i(vprobe)))
let loop_db = db(loop)
let loop_deg = 180/pi*ph(loop)
meas ac dc_gain find loop_db at=10
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg at=ugf

if phase_ugf le 0
  let pm = 180+phase_ugf
else
  let pm = phase_ugf-180
end
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain"
.endc
.end
