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
Pads: Cu = 0.649 pF, bits of 1, 2, 4 and 8 unit capacitors} -600 -850 0 0 0.25 0.25 {}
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
C {sg13g2_pr/rppd.sym} -300 150 0 0 {name=RPZ0 w=0.5e-6 l=754e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 120 0 0 {name=l88 lab=in}
C {lab_pin.sym} -300 180 0 0 {name=l89 lab=rpz1}
T {387.5 kOhm, eight segments spread the body capacitance} -280 125 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -180 150 0 0 {name=RPZ1 w=0.5e-6 l=754e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 120 0 0 {name=l90 lab=rpz1}
C {lab_pin.sym} -180 180 0 0 {name=l91 lab=rpz2}
C {sg13g2_pr/rppd.sym} -60 150 0 0 {name=RPZ2 w=0.5e-6 l=754e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 120 0 0 {name=l92 lab=rpz2}
C {lab_pin.sym} -60 180 0 0 {name=l93 lab=rpz3}
C {sg13g2_pr/rppd.sym} 60 150 0 0 {name=RPZ3 w=0.5e-6 l=754e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 120 0 0 {name=l94 lab=rpz3}
C {lab_pin.sym} 60 180 0 0 {name=l95 lab=rpz4}
C {sg13g2_pr/rppd.sym} 180 150 0 0 {name=RPZ4 w=0.5e-6 l=754e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 120 0 0 {name=l96 lab=rpz4}
C {lab_pin.sym} 180 180 0 0 {name=l97 lab=rpz5}
C {sg13g2_pr/rppd.sym} 300 150 0 0 {name=RPZ5 w=0.5e-6 l=754e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 120 0 0 {name=l98 lab=rpz5}
C {lab_pin.sym} 300 180 0 0 {name=l99 lab=rpz6}
C {sg13g2_pr/rppd.sym} 420 150 0 0 {name=RPZ6 w=0.5e-6 l=754e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 120 0 0 {name=l100 lab=rpz6}
C {lab_pin.sym} 420 180 0 0 {name=l101 lab=rpz7}
C {sg13g2_pr/rppd.sym} 540 150 0 0 {name=RPZ7 w=0.5e-6 l=754e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 120 0 0 {name=l102 lab=rpz7}
C {lab_pin.sym} 540 180 0 0 {name=l103 lab=out}
C {sg13g2_pr/rppd.sym} -300 350 0 0 {name=RD w=2e-6 l=21.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 320 0 0 {name=l104 lab=out}
C {lab_pin.sym} -300 380 0 0 {name=l105 lab=vref}
T {2.75 kOhm, tau_d with Cd} -280 325 0 0 0.2 0.2 {}
