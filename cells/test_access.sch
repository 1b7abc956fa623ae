v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
test_access.sch   test-charge injection and test-bus selection
------------------------------------------------} -700 -1060 0 0 0.4 0.4 {}
T {Expected at tt, vdd 3.3 V

node     voltage
rest     1.760 V, 16/30 of vdd, enabled and in sleep
drive    rest while fire = 0, 0 V while fire = 1
qinj     preamplifier virtual ground

rising fire puts -Cinj rest = -345 fC on qinj (a positive step after the inverting preamplifier)
falling fire takes it back, 97% at once and the remainder as rest recovers (18 us)
tsel 0: bus open, 1: node1 (first integrator), 2: node2 (second integrator), 3: node3 (differentiator)

branch          current
rest divider    0.47 uA from vdd, never switched off
other           leakage only} -700 -900 0 0 0.25 0.25 {}
C {ipin.sym} -700 -600 0 0 {name=p1 lab=fire}
C {ipin.sym} -700 -560 0 0 {name=p2 lab=fire_b}
C {ipin.sym} -700 -520 0 0 {name=p3 lab=ts0}
C {ipin.sym} -700 -480 0 0 {name=p4 lab=ts0_b}
C {ipin.sym} -700 -440 0 0 {name=p5 lab=ts1}
C {ipin.sym} -700 -400 0 0 {name=p6 lab=ts1_b}
C {iopin.sym} -700 -320 0 0 {name=p7 lab=node1}
C {iopin.sym} -700 -280 0 0 {name=p8 lab=node2}
C {iopin.sym} -700 -240 0 0 {name=p9 lab=node3}
C {iopin.sym} -700 -200 0 0 {name=p10 lab=qinj}
C {iopin.sym} -700 -160 0 0 {name=p11 lab=tbus}
C {iopin.sym} -700 -120 0 0 {name=p12 lab=vdd}
C {iopin.sym} -700 -80 0 0 {name=p13 lab=vss}
T {injection drive} -400 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -500 0 0 {name=MINJN l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -530 0 0 {name=l15 lab=drive}
C {lab_pin.sym} -380 -470 0 0 {name=l16 lab=rest}
C {lab_pin.sym} -420 -500 0 0 {name=l17 lab=fire_b}
C {lab_pin.sym} -380 -500 0 0 {name=l18 lab=vss}
T {rest switch, on while fire is low} -360 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -380 0 0 {name=MINJP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -410 0 0 {name=l19 lab=rest}
C {lab_pin.sym} -380 -350 0 0 {name=l20 lab=drive}
C {lab_pin.sym} -420 -380 0 0 {name=l21 lab=fire}
C {lab_pin.sym} -380 -380 0 0 {name=l22 lab=vdd}
T {pairs MINJN for a flat Ron} -360 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -240 0 0 {name=MDIS l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -270 0 0 {name=l23 lab=drive}
C {lab_pin.sym} -380 -210 0 0 {name=l24 lab=vss}
C {lab_pin.sym} -420 -240 0 0 {name=l25 lab=fire}
C {lab_pin.sym} -380 -240 0 0 {name=l26 lab=vss}
T {pulls the drive to ground while fire is high} -360 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -150 -450 0 0 {name=CINJ model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -150 -480 0 0 {name=l27 lab=qinj}
C {lab_pin.sym} -150 -420 0 0 {name=l28 lab=drive}
T {200 fF, 345 fC at the rest level} -130 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -150 -330 0 0 {name=CPINJ model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -150 -360 0 0 {name=l29 lab=drive}
C {lab_pin.sym} -150 -300 0 0 {name=l30 lab=vss}
T {1% bottom plate of CINJ} -130 -355 0 0 0.2 0.2 {}
T {select decoder} 100 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -500 0 0 {name=MDP1A l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -530 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 120 -470 0 0 {name=l32 lab=nor1}
C {lab_pin.sym} 80 -500 0 0 {name=l33 lab=ts0_b}
C {lab_pin.sym} 120 -500 0 0 {name=l34 lab=vdd}
T {series pair of a NOR2} 140 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -380 0 0 {name=MDP1B l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -410 0 0 {name=l35 lab=nor1}
C {lab_pin.sym} 120 -350 0 0 {name=l36 lab=sel1}
C {lab_pin.sym} 80 -380 0 0 {name=l37 lab=ts1}
C {lab_pin.sym} 120 -380 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -240 0 0 {name=MDN1A l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 0 {name=l39 lab=sel1}
C {lab_pin.sym} 120 -210 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 80 -240 0 0 {name=l41 lab=ts0_b}
C {lab_pin.sym} 120 -240 0 0 {name=l42 lab=vss}
T {minimum NMOS} 140 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -240 0 0 {name=MDN1B l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -270 0 0 {name=l43 lab=sel1}
C {lab_pin.sym} 240 -210 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 200 -240 0 0 {name=l45 lab=ts1}
C {lab_pin.sym} 240 -240 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=MIP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 120 -70 0 0 {name=l48 lab=sel1_b}
C {lab_pin.sym} 80 -100 0 0 {name=l49 lab=sel1}
C {lab_pin.sym} 120 -100 0 0 {name=l50 lab=vdd}
T {inverter for the pass gate} 140 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 20 0 0 {name=MIN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -10 0 0 {name=l51 lab=sel1_b}
C {lab_pin.sym} 120 50 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 80 20 0 0 {name=l53 lab=sel1}
C {lab_pin.sym} 120 20 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=MDP2A l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 420 -470 0 0 {name=l56 lab=nor2}
C {lab_pin.sym} 380 -500 0 0 {name=l57 lab=ts0}
C {lab_pin.sym} 420 -500 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -380 0 0 {name=MDP2B l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -410 0 0 {name=l59 lab=nor2}
C {lab_pin.sym} 420 -350 0 0 {name=l60 lab=sel2}
C {lab_pin.sym} 380 -380 0 0 {name=l61 lab=ts1_b}
C {lab_pin.sym} 420 -380 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -240 0 0 {name=MDN2A l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 0 {name=l63 lab=sel2}
C {lab_pin.sym} 420 -210 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 380 -240 0 0 {name=l65 lab=ts0}
C {lab_pin.sym} 420 -240 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -240 0 0 {name=MDN2B l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -270 0 0 {name=l67 lab=sel2}
C {lab_pin.sym} 540 -210 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 500 -240 0 0 {name=l69 lab=ts1_b}
C {lab_pin.sym} 540 -240 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MIP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 420 -70 0 0 {name=l72 lab=sel2_b}
C {lab_pin.sym} 380 -100 0 0 {name=l73 lab=sel2}
C {lab_pin.sym} 420 -100 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 20 0 0 {name=MIN2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -10 0 0 {name=l75 lab=sel2_b}
C {lab_pin.sym} 420 50 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 380 20 0 0 {name=l77 lab=sel2}
C {lab_pin.sym} 420 20 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -500 0 0 {name=MDP3A l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -530 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 720 -470 0 0 {name=l80 lab=nor3}
C {lab_pin.sym} 680 -500 0 0 {name=l81 lab=ts0_b}
C {lab_pin.sym} 720 -500 0 0 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -380 0 0 {name=MDP3B l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -410 0 0 {name=l83 lab=nor3}
C {lab_pin.sym} 720 -350 0 0 {name=l84 lab=sel3}
C {lab_pin.sym} 680 -380 0 0 {name=l85 lab=ts1_b}
C {lab_pin.sym} 720 -380 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -240 0 0 {name=MDN3A l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -270 0 0 {name=l87 lab=sel3}
C {lab_pin.sym} 720 -210 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 680 -240 0 0 {name=l89 lab=ts0_b}
C {lab_pin.sym} 720 -240 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -240 0 0 {name=MDN3B l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -270 0 0 {name=l91 lab=sel3}
C {lab_pin.sym} 840 -210 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 800 -240 0 0 {name=l93 lab=ts1_b}
C {lab_pin.sym} 840 -240 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=MIP3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 720 -70 0 0 {name=l96 lab=sel3_b}
C {lab_pin.sym} 680 -100 0 0 {name=l97 lab=sel3}
C {lab_pin.sym} 720 -100 0 0 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 20 0 0 {name=MIN3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -10 0 0 {name=l99 lab=sel3_b}
C {lab_pin.sym} 720 50 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 680 20 0 0 {name=l101 lab=sel3}
C {lab_pin.sym} 720 20 0 0 {name=l102 lab=vss}
T {bus pass gates} 100 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 320 0 0 {name=MBN1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 0 {name=l103 lab=tbus}
C {lab_pin.sym} 120 350 0 0 {name=l104 lab=node1}
C {lab_pin.sym} 80 320 0 0 {name=l105 lab=sel1}
C {lab_pin.sym} 120 320 0 0 {name=l106 lab=vss}
T {kept small: its off capacitance loads the node} 140 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 460 0 0 {name=MBP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 430 0 0 {name=l107 lab=node1}
C {lab_pin.sym} 120 490 0 0 {name=l108 lab=tbus}
C {lab_pin.sym} 80 460 0 0 {name=l109 lab=sel1_b}
C {lab_pin.sym} 120 460 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 320 0 0 {name=MBN2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l111 lab=tbus}
C {lab_pin.sym} 420 350 0 0 {name=l112 lab=node2}
C {lab_pin.sym} 380 320 0 0 {name=l113 lab=sel2}
C {lab_pin.sym} 420 320 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 460 0 0 {name=MBP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l115 lab=node2}
C {lab_pin.sym} 420 490 0 0 {name=l116 lab=tbus}
C {lab_pin.sym} 380 460 0 0 {name=l117 lab=sel2_b}
C {lab_pin.sym} 420 460 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 320 0 0 {name=MBN3 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l119 lab=tbus}
C {lab_pin.sym} 720 350 0 0 {name=l120 lab=node3}
C {lab_pin.sym} 680 320 0 0 {name=l121 lab=sel3}
C {lab_pin.sym} 720 320 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 460 0 0 {name=MBP3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 430 0 0 {name=l123 lab=node3}
C {lab_pin.sym} 720 490 0 0 {name=l124 lab=tbus}
C {lab_pin.sym} 680 460 0 0 {name=l125 lab=sel3_b}
C {lab_pin.sym} 720 460 0 0 {name=l126 lab=vdd}
T {rest divider, 16 of 30 matched units from vdd, always on} -700 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -700 780 0 0 {name=r_rest1 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 750 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} -700 810 0 0 {name=l201 lab=rs1}
T {233 kOhm unit, 7.0 MOhm string for 0.5 uA at 3.6 V} -685 720 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -540 780 0 0 {name=r_rest2 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -540 750 0 0 {name=l202 lab=rs1}
C {lab_pin.sym} -540 810 0 0 {name=l203 lab=rs2}
T {matched unit} -525 720 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -380 780 0 0 {name=r_rest3 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -380 750 0 0 {name=l204 lab=rs2}
C {lab_pin.sym} -380 810 0 0 {name=l205 lab=rs3}
T {matched unit} -365 720 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -220 780 0 0 {name=r_rest4 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 750 0 0 {name=l206 lab=rs3}
C {lab_pin.sym} -220 810 0 0 {name=l207 lab=rs4}
T {matched unit} -205 720 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -60 780 0 0 {name=r_rest5 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 750 0 0 {name=l208 lab=rs4}
C {lab_pin.sym} -60 810 0 0 {name=l209 lab=rs5}
T {matched unit} -45 720 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 100 780 0 0 {name=r_rest6 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 750 0 0 {name=l210 lab=rs5}
C {lab_pin.sym} 100 810 0 0 {name=l211 lab=rs6}
T {matched unit} 115 720 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 260 780 0 0 {name=r_rest7 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 750 0 0 {name=l212 lab=rs6}
C {lab_pin.sym} 260 810 0 0 {name=l213 lab=rs7}
T {matched unit} 275 720 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 780 0 0 {name=r_rest8 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 750 0 0 {name=l214 lab=rs7}
C {lab_pin.sym} 420 810 0 0 {name=l215 lab=rs8}
T {matched unit} 435 720 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 580 780 0 0 {name=r_rest9 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 750 0 0 {name=l216 lab=rs8}
C {lab_pin.sym} 580 810 0 0 {name=l217 lab=rs9}
T {matched unit} 595 720 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 740 780 0 0 {name=r_rest10 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 750 0 0 {name=l218 lab=rs9}
C {lab_pin.sym} 740 810 0 0 {name=l219 lab=rs10}
T {matched unit} 755 720 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -700 980 0 0 {name=r_rest11 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 950 0 0 {name=l220 lab=rs10}
C {lab_pin.sym} -700 1010 0 0 {name=l221 lab=rs11}
T {matched unit} -685 920 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -540 980 0 0 {name=r_rest12 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -540 950 0 0 {name=l222 lab=rs11}
C {lab_pin.sym} -540 1010 0 0 {name=l223 lab=rs12}
T {matched unit} -525 920 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -380 980 0 0 {name=r_rest13 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -380 950 0 0 {name=l224 lab=rs12}
C {lab_pin.sym} -380 1010 0 0 {name=l225 lab=rs13}
T {matched unit} -365 920 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -220 980 0 0 {name=r_rest14 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 950 0 0 {name=l226 lab=rs13}
C {lab_pin.sym} -220 1010 0 0 {name=l227 lab=rest}
T {matched unit, tap below it} -205 920 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -60 980 0 0 {name=r_rest15 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 950 0 0 {name=l228 lab=rest}
C {lab_pin.sym} -60 1010 0 0 {name=l229 lab=rs15}
T {matched unit} -45 920 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 100 980 0 0 {name=r_rest16 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 950 0 0 {name=l230 lab=rs15}
C {lab_pin.sym} 100 1010 0 0 {name=l231 lab=rs16}
T {matched unit} 115 920 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 260 980 0 0 {name=r_rest17 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 950 0 0 {name=l232 lab=rs16}
C {lab_pin.sym} 260 1010 0 0 {name=l233 lab=rs17}
T {matched unit} 275 920 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 980 0 0 {name=r_rest18 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 950 0 0 {name=l234 lab=rs17}
C {lab_pin.sym} 420 1010 0 0 {name=l235 lab=rs18}
T {matched unit} 435 920 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 580 980 0 0 {name=r_rest19 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 950 0 0 {name=l236 lab=rs18}
C {lab_pin.sym} 580 1010 0 0 {name=l237 lab=rs19}
T {matched unit} 595 920 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 740 980 0 0 {name=r_rest20 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 950 0 0 {name=l238 lab=rs19}
C {lab_pin.sym} 740 1010 0 0 {name=l239 lab=rs20}
T {matched unit} 755 920 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -700 1180 0 0 {name=r_rest21 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 1150 0 0 {name=l240 lab=rs20}
C {lab_pin.sym} -700 1210 0 0 {name=l241 lab=rs21}
T {matched unit} -685 1120 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -540 1180 0 0 {name=r_rest22 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -540 1150 0 0 {name=l242 lab=rs21}
C {lab_pin.sym} -540 1210 0 0 {name=l243 lab=rs22}
T {matched unit} -525 1120 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -380 1180 0 0 {name=r_rest23 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -380 1150 0 0 {name=l244 lab=rs22}
C {lab_pin.sym} -380 1210 0 0 {name=l245 lab=rs23}
T {matched unit} -365 1120 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -220 1180 0 0 {name=r_rest24 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 1150 0 0 {name=l246 lab=rs23}
C {lab_pin.sym} -220 1210 0 0 {name=l247 lab=rs24}
T {matched unit} -205 1120 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -60 1180 0 0 {name=r_rest25 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 1150 0 0 {name=l248 lab=rs24}
C {lab_pin.sym} -60 1210 0 0 {name=l249 lab=rs25}
T {matched unit} -45 1120 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 100 1180 0 0 {name=r_rest26 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1150 0 0 {name=l250 lab=rs25}
C {lab_pin.sym} 100 1210 0 0 {name=l251 lab=rs26}
T {matched unit} 115 1120 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 260 1180 0 0 {name=r_rest27 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1150 0 0 {name=l252 lab=rs26}
C {lab_pin.sym} 260 1210 0 0 {name=l253 lab=rs27}
T {matched unit} 275 1120 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 1180 0 0 {name=r_rest28 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1150 0 0 {name=l254 lab=rs27}
C {lab_pin.sym} 420 1210 0 0 {name=l255 lab=rs28}
T {matched unit} 435 1120 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 580 1180 0 0 {name=r_rest29 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 1150 0 0 {name=l256 lab=rs28}
C {lab_pin.sym} 580 1210 0 0 {name=l257 lab=rs29}
T {matched unit} 595 1120 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 740 1180 0 0 {name=r_rest30 w=0.5u l=460u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 1150 0 0 {name=l258 lab=rs29}
C {lab_pin.sym} 740 1210 0 0 {name=l259 lab=vss}
T {matched unit} 755 1120 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} -700 1480 0 0 {name=c_rest1 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} -700 1450 0 0 {name=l260 lab=rest}
C {lab_pin.sym} -700 1510 0 0 {name=l261 lab=vss}
T {5 pF, two give 18 us with the 1.74 MOhm tap} -685 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} -300 1480 0 0 {name=c_rest2 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} -300 1450 0 0 {name=l262 lab=rest}
C {lab_pin.sym} -300 1510 0 0 {name=l263 lab=vss}
T {5 pF, 14 time constants in the 250 us wait} -285 1420 0 0 0.18 0.18 {}
T {Rest level seen at qinj through Cinj (injection bench, tt)
kT/C of 10 pF: 20 uV rms, 25 e rms, nearly all of it below 10 kHz
vdd to rest: 16/30 with a pole at 8.6 kHz, 2.3e-3 at 1 MHz
per mV rms of vdd: 57 e at 100 kHz, 2.8 e at 1 MHz (a rest at vdd: 1250 e)
droop at falling fire: 46 mV (2.6%), 67 mV at ff_cold, tau 14 to 22 us
left after the 250 us wait: below 1 ppm of the test charge} 100 1420 0 0 0.2 0.2 {}
