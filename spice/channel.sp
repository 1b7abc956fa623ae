* ------------------------------------------------------------------------------
* channel.sp: one shaper channel, every block but the rest divider
* ------------------------------------------------------------------------------
* Wire loads are estimates at about 0.1 fF per um of Metal2 over field, drawn
* with the kit's cparasitic: about 300 um on the signal path, 500 um on the
* reference and bias lines and 200 um on each logic line.

.subckt channel in out qinj rest tbus iref en trim0 trim1 trim2 trim3 tsel0 tsel1 fire
+ vdd dvdd vss

* ------------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------------
xls_en    en    en_h    en_hb    dvdd vdd vss level_shifter
xls_trim0 trim0 t0      t0_b     dvdd vdd vss level_shifter
xls_trim1 trim1 t1      t1_b     dvdd vdd vss level_shifter
xls_trim2 trim2 t2      t2_b     dvdd vdd vss level_shifter
xls_trim3 trim3 t3      t3_b     dvdd vdd vss level_shifter
xls_tsel0 tsel0 ts0     ts0_b    dvdd vdd vss level_shifter
xls_tsel1 tsel1 ts1     ts1_b    dvdd vdd vss level_shifter
xls_fire  fire  fire_h  fire_hb  dvdd vdd vss level_shifter

* ------------------------------------------------------------------------------
* Bias and reference
* ------------------------------------------------------------------------------
xbias iref en_h en_hb vref_raw ib_int1 ib_int2 ib_ota ib_vref vdd vss bias
xvref vref_raw vref vref ib_vref en_h en_hb vdd vss vref_buffer

* ------------------------------------------------------------------------------
* Signal path
* ------------------------------------------------------------------------------
xint1 in node1 ib_int1 en_h en_hb t0 t1 t2 t3 t0_b t1_b t2_b t3_b vdd vss integrator
xint2 node1 node2 ib_int2 en_h en_hb t0 t1 t2 t3 t0_b t1_b t2_b t3_b vdd vss integrator
xdiff node2 node3 vref t0 t1 t2 t3 t0_b t1_b t2_b t3_b vdd vss differentiator
xamp  node3 fb fb out vref ib_ota en_h en_hb vdd vss output_amp

* ------------------------------------------------------------------------------
* Test access
* ------------------------------------------------------------------------------
xtest fire_h fire_hb ts0 ts0_b ts1 ts1_b node1 node2 node3 qinj tbus rest
+ vdd vss test_access

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xw_in    in       vss cparasitic c=30f
xw_out   out      vss cparasitic c=50f
xw_vref  vref     vss cparasitic c=80f
xw_raw   vref_raw vss cparasitic c=20f
xw_bi1   ib_int1  vss cparasitic c=50f
xw_bi2   ib_int2  vss cparasitic c=50f
xw_bota  ib_ota   vss cparasitic c=50f
xw_bvref ib_vref  vss cparasitic c=20f
xw_tbus  tbus     vss cparasitic c=30f
xw_qinj  qinj     vss cparasitic c=20f
xw_t0    t0       vss cparasitic c=20f
xw_t1    t1       vss cparasitic c=20f
xw_t2    t2       vss cparasitic c=20f
xw_t3    t3       vss cparasitic c=20f
xw_t0b   t0_b     vss cparasitic c=20f
xw_t1b   t1_b     vss cparasitic c=20f
xw_t2b   t2_b     vss cparasitic c=20f
xw_t3b   t3_b     vss cparasitic c=20f
xw_en    en_h     vss cparasitic c=40f
xw_enb   en_hb    vss cparasitic c=40f
.ends channel
