v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
differentiator.sch   CR differentiator with pole-zero cancellation and pads
------------------------------------------------} -600 -980 0 0 0.4 0.4 {}
T {Expected at tt, code 8, int2 output at 0.80 V, vref 1.760 V
out = vref - (vref - in) k = 1.7591 V, k = Rd/(Rd + Rpz) = 1/1114
Rpz current 0.31 uA, no bias current
Cd at code 8 = 16.0 pF (Cb 10.81 pF + 8 Cu), tau_d = (Rd || Rpz) Cd = 44.0 ns
Rpz Cd = 49.0 us against the 50 us preamplifier decay
Pads: Cu = 0.649 pF, bits of 1, 2, 4 and 8 unit capacitors
An off pad sits at out through MSH, in sleep too} -600 -850 0 0 0.25 0.25 {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=in}
C {opin.sym} -600 -560 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=vref}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=t0}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=t1}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=t2}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=t3}
C {ipin.sym} -600 -320 0 0 {name=p8 lab=t0_b}
C {ipin.sym} -600 -280 0 0 {name=p9 lab=t1_b}
C {ipin.sym} -600 -240 0 0 {name=p10 lab=t2_b}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=t3_b}
C {iopin.sym} -600 -160 0 0 {name=p12 lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p13 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 -500 0 0 {name=CB model=cap_cmim w=84.9e-6 l=84.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -530 0 0 {name=l14 lab=out}
C {lab_pin.sym} -300 -470 0 0 {name=l15 lab=in}
T {Cb = Cu/0.06, bottom plate on the driven side} -280 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -500 0 0 {name=CU0_0 model=cap_cmim w=20.8e-6 l=20.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -530 0 0 {name=l18 lab=out}
C {lab_pin.sym} -100 -470 0 0 {name=l19 lab=pad0}
T {unit 0.649 pF} -80 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 -200 0 0 {name=MSN0 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -230 0 0 {name=l22 lab=pad0}
C {lab_pin.sym} -120 -170 0 0 {name=l23 lab=in}
C {lab_pin.sym} -160 -200 0 0 {name=l24 lab=t0}
C {lab_pin.sym} -120 -200 0 0 {name=l25 lab=vss}
T {scaled 1x from bit 0} -100 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 -60 0 0 {name=MSP0 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -90 0 0 {name=l26 lab=in}
C {lab_pin.sym} -120 -30 0 0 {name=l27 lab=pad0}
C {lab_pin.sym} -160 -60 0 0 {name=l28 lab=t0_b}
C {lab_pin.sym} -120 -60 0 0 {name=l29 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} -20 -500 0 0 {name=CU1_0 model=cap_cmim w=20.8e-6 l=20.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -20 -530 0 0 {name=l30 lab=out}
C {lab_pin.sym} -20 -470 0 0 {name=l31 lab=pad1}
C {sg13g2_pr/cap_cmim.sym} 60 -500 0 0 {name=CU1_1 model=cap_cmim w=20.8e-6 l=20.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 -530 0 0 {name=l32 lab=out}
C {lab_pin.sym} 60 -470 0 0 {name=l33 lab=pad1}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -200 0 0 {name=MSN1 l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -230 0 0 {name=l36 lab=pad1}
C {lab_pin.sym} 40 -170 0 0 {name=l37 lab=in}
C {lab_pin.sym} 0 -200 0 0 {name=l38 lab=t1}
C {lab_pin.sym} 40 -200 0 0 {name=l39 lab=vss}
T {scaled 2x from bit 0} 60 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -60 0 0 {name=MSP1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -90 0 0 {name=l40 lab=in}
C {lab_pin.sym} 40 -30 0 0 {name=l41 lab=pad1}
C {lab_pin.sym} 0 -60 0 0 {name=l42 lab=t1_b}
C {lab_pin.sym} 40 -60 0 0 {name=l43 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 140 -500 0 0 {name=CU2_0 model=cap_cmim w=20.8e-6 l=20.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 140 -530 0 0 {name=l44 lab=out}
C {lab_pin.sym} 140 -470 0 0 {name=l45 lab=pad2}
C {sg13g2_pr/cap_cmim.sym} 220 -500 0 0 {name=CU2_1 model=cap_cmim w=20.8e-6 l=20.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -530 0 0 {name=l46 lab=out}
C {lab_pin.sym} 220 -470 0 0 {name=l47 lab=pad2}
C {sg13g2_pr/cap_cmim.sym} 300 -500 0 0 {name=CU2_2 model=cap_cmim w=20.8e-6 l=20.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -530 0 0 {name=l48 lab=out}
C {lab_pin.sym} 300 -470 0 0 {name=l49 lab=pad2}
C {sg13g2_pr/cap_cmim.sym} 380 -500 0 0 {name=CU2_3 model=cap_cmim w=20.8e-6 l=20.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 -530 0 0 {name=l50 lab=out}
C {lab_pin.sym} 380 -470 0 0 {name=l51 lab=pad2}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -200 0 0 {name=MSN2 l=0.6u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -230 0 0 {name=l54 lab=pad2}
C {lab_pin.sym} 360 -170 0 0 {name=l55 lab=in}
C {lab_pin.sym} 320 -200 0 0 {name=l56 lab=t2}
C {lab_pin.sym} 360 -200 0 0 {name=l57 lab=vss}
T {scaled 4x from bit 0} 380 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -60 0 0 {name=MSP2 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -90 0 0 {name=l58 lab=in}
C {lab_pin.sym} 360 -30 0 0 {name=l59 lab=pad2}
C {lab_pin.sym} 320 -60 0 0 {name=l60 lab=t2_b}
C {lab_pin.sym} 360 -60 0 0 {name=l61 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 460 -500 0 0 {name=CU3_0 model=cap_cmim w=20.8e-6 l=20.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 -530 0 0 {name=l62 lab=out}
C {lab_pin.sym} 460 -470 0 0 {name=l63 lab=pad3}
C {sg13g2_pr/cap_cmim.sym} 540 -500 0 0 {name=CU3_1 model=cap_cmim w=20.8e-6 l=20.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 -530 0 0 {name=l64 lab=out}
C {lab_pin.sym} 540 -470 0 0 {name=l65 lab=pad3}
C {sg13g2_pr/cap_cmim.sym} 620 -500 0 0 {name=CU3_2 model=cap_cmim w=20.8e-6 l=20.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -530 0 0 {name=l66 lab=out}
C {lab_pin.sym} 620 -470 0 0 {name=l67 lab=pad3}
C {sg13g2_pr/cap_cmim.sym} 700 -500 0 0 {name=CU3_3 model=cap_cmim w=20.8e-6 l=20.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -530 0 0 {name=l68 lab=out}
C {lab_pin.sym} 700 -470 0 0 {name=l69 lab=pad3}
C {sg13g2_pr/cap_cmim.sym} 780 -500 0 0 {name=CU3_4 model=cap_cmim w=20.8e-6 l=20.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -530 0 0 {name=l70 lab=out}
C {lab_pin.sym} 780 -470 0 0 {name=l71 lab=pad3}
C {sg13g2_pr/cap_cmim.sym} 860 -500 0 0 {name=CU3_5 model=cap_cmim w=20.8e-6 l=20.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 -530 0 0 {name=l72 lab=out}
C {lab_pin.sym} 860 -470 0 0 {name=l73 lab=pad3}
C {sg13g2_pr/cap_cmim.sym} 940 -500 0 0 {name=CU3_6 model=cap_cmim w=20.8e-6 l=20.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 -530 0 0 {name=l74 lab=out}
C {lab_pin.sym} 940 -470 0 0 {name=l75 lab=pad3}
C {sg13g2_pr/cap_cmim.sym} 1020 -500 0 0 {name=CU3_7 model=cap_cmim w=20.8e-6 l=20.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 0 {name=l76 lab=out}
C {lab_pin.sym} 1020 -470 0 0 {name=l77 lab=pad3}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -200 0 0 {name=MSN3 l=0.6u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 0 {name=l80 lab=pad3}
C {lab_pin.sym} 1000 -170 0 0 {name=l81 lab=in}
C {lab_pin.sym} 960 -200 0 0 {name=l82 lab=t3}
C {lab_pin.sym} 1000 -200 0 0 {name=l83 lab=vss}
T {Ron x 8 Cu below 1 ns at ss_cold} 1020 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -60 0 0 {name=MSP3 l=0.5u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -90 0 0 {name=l84 lab=in}
C {lab_pin.sym} 1000 -30 0 0 {name=l85 lab=pad3}
C {lab_pin.sym} 960 -60 0 0 {name=l86 lab=t3_b}
C {lab_pin.sym} 1000 -60 0 0 {name=l87 lab=vdd}
T {Rpz: 40 segments of 77.5 kOhm. The kit lumps the body capacitance of each instance
at its two ends, so more segments spread it, and at least eight keep it off out.} -300 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 150 0 0 {name=RPZ0 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 120 0 0 {name=l200 lab=in}
C {lab_pin.sym} -300 180 0 0 {name=l201 lab=rpz1}
C {sg13g2_pr/rppd.sym} -180 150 0 0 {name=RPZ1 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 120 0 0 {name=l202 lab=rpz1}
C {lab_pin.sym} -180 180 0 0 {name=l203 lab=rpz2}
C {sg13g2_pr/rppd.sym} -60 150 0 0 {name=RPZ2 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 120 0 0 {name=l204 lab=rpz2}
C {lab_pin.sym} -60 180 0 0 {name=l205 lab=rpz3}
C {sg13g2_pr/rppd.sym} 60 150 0 0 {name=RPZ3 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 120 0 0 {name=l206 lab=rpz3}
C {lab_pin.sym} 60 180 0 0 {name=l207 lab=rpz4}
C {sg13g2_pr/rppd.sym} 180 150 0 0 {name=RPZ4 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 120 0 0 {name=l208 lab=rpz4}
C {lab_pin.sym} 180 180 0 0 {name=l209 lab=rpz5}
C {sg13g2_pr/rppd.sym} 300 150 0 0 {name=RPZ5 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 120 0 0 {name=l210 lab=rpz5}
C {lab_pin.sym} 300 180 0 0 {name=l211 lab=rpz6}
C {sg13g2_pr/rppd.sym} 420 150 0 0 {name=RPZ6 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 120 0 0 {name=l212 lab=rpz6}
C {lab_pin.sym} 420 180 0 0 {name=l213 lab=rpz7}
C {sg13g2_pr/rppd.sym} 540 150 0 0 {name=RPZ7 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 120 0 0 {name=l214 lab=rpz7}
C {lab_pin.sym} 540 180 0 0 {name=l215 lab=rpz8}
C {sg13g2_pr/rppd.sym} -300 230 0 0 {name=RPZ8 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 200 0 0 {name=l216 lab=rpz8}
C {lab_pin.sym} -300 260 0 0 {name=l217 lab=rpz9}
C {sg13g2_pr/rppd.sym} -180 230 0 0 {name=RPZ9 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 200 0 0 {name=l218 lab=rpz9}
C {lab_pin.sym} -180 260 0 0 {name=l219 lab=rpz10}
C {sg13g2_pr/rppd.sym} -60 230 0 0 {name=RPZ10 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 200 0 0 {name=l220 lab=rpz10}
C {lab_pin.sym} -60 260 0 0 {name=l221 lab=rpz11}
C {sg13g2_pr/rppd.sym} 60 230 0 0 {name=RPZ11 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 200 0 0 {name=l222 lab=rpz11}
C {lab_pin.sym} 60 260 0 0 {name=l223 lab=rpz12}
C {sg13g2_pr/rppd.sym} 180 230 0 0 {name=RPZ12 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 200 0 0 {name=l224 lab=rpz12}
C {lab_pin.sym} 180 260 0 0 {name=l225 lab=rpz13}
C {sg13g2_pr/rppd.sym} 300 230 0 0 {name=RPZ13 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 200 0 0 {name=l226 lab=rpz13}
C {lab_pin.sym} 300 260 0 0 {name=l227 lab=rpz14}
C {sg13g2_pr/rppd.sym} 420 230 0 0 {name=RPZ14 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 200 0 0 {name=l228 lab=rpz14}
C {lab_pin.sym} 420 260 0 0 {name=l229 lab=rpz15}
C {sg13g2_pr/rppd.sym} 540 230 0 0 {name=RPZ15 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 200 0 0 {name=l230 lab=rpz15}
C {lab_pin.sym} 540 260 0 0 {name=l231 lab=rpz16}
C {sg13g2_pr/rppd.sym} -300 310 0 0 {name=RPZ16 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 280 0 0 {name=l232 lab=rpz16}
C {lab_pin.sym} -300 340 0 0 {name=l233 lab=rpz17}
C {sg13g2_pr/rppd.sym} -180 310 0 0 {name=RPZ17 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 280 0 0 {name=l234 lab=rpz17}
C {lab_pin.sym} -180 340 0 0 {name=l235 lab=rpz18}
C {sg13g2_pr/rppd.sym} -60 310 0 0 {name=RPZ18 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 280 0 0 {name=l236 lab=rpz18}
C {lab_pin.sym} -60 340 0 0 {name=l237 lab=rpz19}
C {sg13g2_pr/rppd.sym} 60 310 0 0 {name=RPZ19 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 280 0 0 {name=l238 lab=rpz19}
C {lab_pin.sym} 60 340 0 0 {name=l239 lab=rpz20}
C {sg13g2_pr/rppd.sym} 180 310 0 0 {name=RPZ20 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 280 0 0 {name=l240 lab=rpz20}
C {lab_pin.sym} 180 340 0 0 {name=l241 lab=rpz21}
C {sg13g2_pr/rppd.sym} 300 310 0 0 {name=RPZ21 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 280 0 0 {name=l242 lab=rpz21}
C {lab_pin.sym} 300 340 0 0 {name=l243 lab=rpz22}
C {sg13g2_pr/rppd.sym} 420 310 0 0 {name=RPZ22 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 280 0 0 {name=l244 lab=rpz22}
C {lab_pin.sym} 420 340 0 0 {name=l245 lab=rpz23}
C {sg13g2_pr/rppd.sym} 540 310 0 0 {name=RPZ23 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 280 0 0 {name=l246 lab=rpz23}
C {lab_pin.sym} 540 340 0 0 {name=l247 lab=rpz24}
C {sg13g2_pr/rppd.sym} -300 390 0 0 {name=RPZ24 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 360 0 0 {name=l248 lab=rpz24}
C {lab_pin.sym} -300 420 0 0 {name=l249 lab=rpz25}
C {sg13g2_pr/rppd.sym} -180 390 0 0 {name=RPZ25 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 360 0 0 {name=l250 lab=rpz25}
C {lab_pin.sym} -180 420 0 0 {name=l251 lab=rpz26}
C {sg13g2_pr/rppd.sym} -60 390 0 0 {name=RPZ26 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 360 0 0 {name=l252 lab=rpz26}
C {lab_pin.sym} -60 420 0 0 {name=l253 lab=rpz27}
C {sg13g2_pr/rppd.sym} 60 390 0 0 {name=RPZ27 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 360 0 0 {name=l254 lab=rpz27}
C {lab_pin.sym} 60 420 0 0 {name=l255 lab=rpz28}
C {sg13g2_pr/rppd.sym} 180 390 0 0 {name=RPZ28 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 360 0 0 {name=l256 lab=rpz28}
C {lab_pin.sym} 180 420 0 0 {name=l257 lab=rpz29}
C {sg13g2_pr/rppd.sym} 300 390 0 0 {name=RPZ29 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 360 0 0 {name=l258 lab=rpz29}
C {lab_pin.sym} 300 420 0 0 {name=l259 lab=rpz30}
C {sg13g2_pr/rppd.sym} 420 390 0 0 {name=RPZ30 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 360 0 0 {name=l260 lab=rpz30}
C {lab_pin.sym} 420 420 0 0 {name=l261 lab=rpz31}
C {sg13g2_pr/rppd.sym} 540 390 0 0 {name=RPZ31 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 360 0 0 {name=l262 lab=rpz31}
C {lab_pin.sym} 540 420 0 0 {name=l263 lab=rpz32}
C {sg13g2_pr/rppd.sym} -300 470 0 0 {name=RPZ32 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 440 0 0 {name=l264 lab=rpz32}
C {lab_pin.sym} -300 500 0 0 {name=l265 lab=rpz33}
C {sg13g2_pr/rppd.sym} -180 470 0 0 {name=RPZ33 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 440 0 0 {name=l266 lab=rpz33}
C {lab_pin.sym} -180 500 0 0 {name=l267 lab=rpz34}
C {sg13g2_pr/rppd.sym} -60 470 0 0 {name=RPZ34 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 440 0 0 {name=l268 lab=rpz34}
C {lab_pin.sym} -60 500 0 0 {name=l269 lab=rpz35}
C {sg13g2_pr/rppd.sym} 60 470 0 0 {name=RPZ35 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 440 0 0 {name=l270 lab=rpz35}
C {lab_pin.sym} 60 500 0 0 {name=l271 lab=rpz36}
C {sg13g2_pr/rppd.sym} 180 470 0 0 {name=RPZ36 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 440 0 0 {name=l272 lab=rpz36}
C {lab_pin.sym} 180 500 0 0 {name=l273 lab=rpz37}
C {sg13g2_pr/rppd.sym} 300 470 0 0 {name=RPZ37 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 440 0 0 {name=l274 lab=rpz37}
C {lab_pin.sym} 300 500 0 0 {name=l275 lab=rpz38}
C {sg13g2_pr/rppd.sym} 420 470 0 0 {name=RPZ38 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 440 0 0 {name=l276 lab=rpz38}
C {lab_pin.sym} 420 500 0 0 {name=l277 lab=rpz39}
C {sg13g2_pr/rppd.sym} 540 470 0 0 {name=RPZ39 w=0.5e-6 l=150.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 440 0 0 {name=l278 lab=rpz39}
C {lab_pin.sym} 540 500 0 0 {name=l279 lab=out}
C {sg13g2_pr/rppd.sym} -300 570 0 0 {name=RD w=2e-6 l=21.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 540 0 0 {name=l104 lab=out}
C {lab_pin.sym} -300 600 0 0 {name=l105 lab=vref}
T {2.75 kOhm, tau_d with Cd} -280 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 -340 0 0 {name=MSH0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -370 0 0 {name=l300 lab=pad0}
C {lab_pin.sym} -120 -310 0 0 {name=l301 lab=out}
C {lab_pin.sym} -160 -340 0 0 {name=l302 lab=t0_b}
C {lab_pin.sym} -120 -340 0 0 {name=l303 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -340 0 0 {name=MSH1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -370 0 0 {name=l304 lab=pad1}
C {lab_pin.sym} 40 -310 0 0 {name=l305 lab=out}
C {lab_pin.sym} 0 -340 0 0 {name=l306 lab=t1_b}
C {lab_pin.sym} 40 -340 0 0 {name=l307 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -340 0 0 {name=MSH2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -370 0 0 {name=l308 lab=pad2}
C {lab_pin.sym} 360 -310 0 0 {name=l309 lab=out}
C {lab_pin.sym} 320 -340 0 0 {name=l310 lab=t2_b}
C {lab_pin.sym} 360 -340 0 0 {name=l311 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -340 0 0 {name=MSH3 l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -370 0 0 {name=l312 lab=pad3}
C {lab_pin.sym} 1000 -310 0 0 {name=l313 lab=out}
C {lab_pin.sym} 960 -340 0 0 {name=l314 lab=t3_b}
C {lab_pin.sym} 1000 -340 0 0 {name=l315 lab=vss}
T {shorts the pad across its units while the bit is off, so that no plate floats} 1020 -365 0 0 0.2 0.2 {}
