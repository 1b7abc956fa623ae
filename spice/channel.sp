* ------------------------------------------------------------------------------
* channel.sp: one shaper channel, every block but the rest divider
* ------------------------------------------------------------------------------
* The wire loads are the capacitance of each net's wiring between the blocks
* in the drawn channel (make wire-loads on commit 9db2eb0: Magic's extraction of
* layout/channel.tcl with its hierarchy kept), rounded up to 1 fF. out leaves
* output_amp at the cell's edge, where the drawn wiring adds nothing (-3 fF),
* so it carries none.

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
xw_in     in       vss cparasitic c=20f
xw_vref   vref     vss cparasitic c=38f
xw_raw    vref_raw vss cparasitic c=9f
xw_bi1    ib_int1  vss cparasitic c=110f
xw_bi2    ib_int2  vss cparasitic c=72f
xw_bota   ib_ota   vss cparasitic c=2f
xw_bvref  ib_vref  vss cparasitic c=1f
xw_tbus   tbus     vss cparasitic c=143f
xw_qinj   qinj     vss cparasitic c=6f
xw_rest   rest     vss cparasitic c=6f
xw_iref   iref     vss cparasitic c=48f
xw_n1     node1    vss cparasitic c=34f
xw_n2     node2    vss cparasitic c=65f
xw_n3     node3    vss cparasitic c=88f
xw_t0     t0       vss cparasitic c=243f
xw_t1     t1       vss cparasitic c=271f
xw_t2     t2       vss cparasitic c=265f
xw_t3     t3       vss cparasitic c=252f
xw_t0b    t0_b     vss cparasitic c=265f
xw_t1b    t1_b     vss cparasitic c=266f
xw_t2b    t2_b     vss cparasitic c=273f
xw_t3b    t3_b     vss cparasitic c=218f
xw_en     en_h     vss cparasitic c=171f
xw_enb    en_hb    vss cparasitic c=242f
xw_fire   fire_h   vss cparasitic c=255f
xw_fireb  fire_hb  vss cparasitic c=253f
xw_ts0    ts0      vss cparasitic c=210f
xw_ts0b   ts0_b    vss cparasitic c=251f
xw_ts1    ts1      vss cparasitic c=255f
xw_ts1b   ts1_b    vss cparasitic c=257f
.ends channel
