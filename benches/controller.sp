* controller: test pulse fired through the serial controller running in Icarus
.param code=5 code_in=8 tsel=0
.param tclk=50n treset=10n trelease=60n tword1=0.5u tword2=1.5u tstop=2.5u
.csparam vdd_level  = {vdd}
.csparam code_set   = {code}
.csparam code_reset = {code_in}
.csparam tstop_s    = {tstop}
.csparam tload1     = {tword1 + 8 * tclk}
.csparam tload2     = {tword2 + 8 * tclk}
.include ../spice/ilmara.sp
.include iref_sink.sp

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vdvdd dvdd 0 {dvdd}
ven   en_s 0 {dvdd}
ren   en_s en 1k

* ------------------------------------------------------------------------------
* Serial port sources
* ------------------------------------------------------------------------------
* Each word is nine sclk periods: eight bits MSB first, then load held over
* the ninth rising edge. sdi changes half a period before each rising edge.
* Word 1 carries override = 1, the code and fire = 0, and word 2 the same with
* fire = 1.
.param word = {1 + 2 * code + 32 * tsel}
.param tgap = {tword2 - tword1}

vsclk1 sclk_1 0      pulse(0 {dvdd} {tword1 - 1n} 2n 2n {tclk / 2 - 2n} {tclk} 9)
vsclk2 sclk   sclk_1 pulse(0 {dvdd} {tword2 - 1n} 2n 2n {tclk / 2 - 2n} {tclk} 9)
vload  load   0      pulse(0 {dvdd} {tword1 + 7.5 * tclk - 1n} 2n 2n {tclk - 2n} {tgap} 2)

* Icarus does not run during the operating point, so the controller's outputs
* are 0 there and its reset needs an edge: rst_n starts high and falls at
* treset, which brings the code from 0 to code_in.
vrst   rst_n  0      pwl(0 {dvdd} {treset} {dvdd} {treset + 2n} 0 {trelease} 0 {trelease + 2n} {dvdd})

* sdi as one source per bit in series, bit 7 (fire) in word 2 only
vsdi0  sdi_0  0      pulse(0 {dvdd * (floor(word / 1)  - 2 * floor(word / 2))}   {tword1 + 6.5 * tclk - 1n} 2n 2n {tclk - 2n} {tgap} 2)
vsdi1  sdi_1  sdi_0  pulse(0 {dvdd * (floor(word / 2)  - 2 * floor(word / 4))}   {tword1 + 5.5 * tclk - 1n} 2n 2n {tclk - 2n} {tgap} 2)
vsdi2  sdi_2  sdi_1  pulse(0 {dvdd * (floor(word / 4)  - 2 * floor(word / 8))}   {tword1 + 4.5 * tclk - 1n} 2n 2n {tclk - 2n} {tgap} 2)
vsdi3  sdi_3  sdi_2  pulse(0 {dvdd * (floor(word / 8)  - 2 * floor(word / 16))}  {tword1 + 3.5 * tclk - 1n} 2n 2n {tclk - 2n} {tgap} 2)
vsdi4  sdi_4  sdi_3  pulse(0 {dvdd * (floor(word / 16) - 2 * floor(word / 32))}  {tword1 + 2.5 * tclk - 1n} 2n 2n {tclk - 2n} {tgap} 2)
vsdi5  sdi_5  sdi_4  pulse(0 {dvdd * (floor(word / 32) - 2 * floor(word / 64))}  {tword1 + 1.5 * tclk - 1n} 2n 2n {tclk - 2n} {tgap} 2)
vsdi6  sdi_6  sdi_5  pulse(0 {dvdd * (floor(word / 64) - 2 * floor(word / 128))} {tword1 + 0.5 * tclk - 1n} 2n 2n {tclk - 2n} {tgap} 2)
vsdi7  sdi    sdi_6  pulse(0 {dvdd} {tword2 - 0.5 * tclk - 1n} 2n 2n {tclk - 2n} {tgap} 1)

* trim_in tied to code_in
vtrim_in3 trim_in3_s 0 {dvdd * (floor(code_in / 8) - 2 * floor(code_in / 16))}
vtrim_in2 trim_in2_s 0 {dvdd * (floor(code_in / 4) - 2 * floor(code_in / 8))}
vtrim_in1 trim_in1_s 0 {dvdd * (floor(code_in / 2) - 2 * floor(code_in / 4))}
vtrim_in0 trim_in0_s 0 {dvdd * (floor(code_in / 1) - 2 * floor(code_in / 2))}

* ------------------------------------------------------------------------------
* Controller in Icarus
* ------------------------------------------------------------------------------
* d_cosim takes the module's inputs, then its outputs, in declaration order,
* each vector MSB first.
ain  [sclk sdi load rst_n trim_in3_s trim_in2_s trim_in1_s trim_in0_s]
+    [d_sclk d_sdi d_load d_rst_n d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0] logic_in
actl [d_sclk d_sdi d_load d_rst_n d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0]
+    [d_trim3 d_trim2 d_trim1 d_trim0 d_tsel1 d_tsel0 d_fire] controller
aout [d_trim3 d_trim2 d_trim1 d_trim0 d_tsel1 d_tsel0 d_fire]
+    [trim3_s trim2_s trim1_s trim0_s tsel1_s tsel0_s fire_s] logic_out

.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ilmara_control.vvp"]
.model logic_in   adc_bridge in_low={dvdd / 2} in_high={dvdd / 2}
.model logic_out  dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd / 2} t_rise=2n t_fall=2n

rtrim0 trim0_s trim0 1k
rtrim1 trim1_s trim1 1k
rtrim2 trim2_s trim2 1k
rtrim3 trim3_s trim3 1k
rtsel0 tsel0_s tsel0 1k
rtsel1 tsel1_s tsel1 1k
rfire  fire_s  fire  1k

* ------------------------------------------------------------------------------
* Charge-sensitive preamplifier: 1 pF feedback, 50 us decay, 0.8 V virtual ground
* ------------------------------------------------------------------------------
vground pground 0 0.8
epre    pre     0 pground qinj 1e5
cfb     qinj    pre 1p
rfb     qinj    pre 50meg
rpre    pre     in 1k

* ------------------------------------------------------------------------------
* Channel and loads
* ------------------------------------------------------------------------------
xdut in out qinj tbus iref en trim0 trim1 trim2 trim3 tsel0 tsel1 fire vdd dvdd 0 ilmara

* The plate drive's break-before-make pair is a loop of two NOR gates, which
* source stepping can flip while vdd ramps: the nodesets start the operating
* point from its state with fire low.
.nodeset v(xdut.xch.xtest.conn)={vdd} v(xdut.xch.xtest.dis)=0
cload out  0 10p
rbus  tbus 0 1meg
cbus  tbus 0 1p

.control
save v(out) v(xdut.xch.fire_h) v(xdut.xch.t0) v(xdut.xch.t1) v(xdut.xch.t2) v(xdut.xch.t3) v(pre)
tran 2n $&tstop_s
wrdata controller.txt v(out) v(xdut.xch.fire_h) v(xdut.xch.t0) v(xdut.xch.t1) v(xdut.xch.t2) v(xdut.xch.t3) v(pre)
echo "vdd $&vdd_level code $&code_set code_in $&code_reset load1 $&tload1 load2 $&tload2" > sequence.txt
.endc
.end
