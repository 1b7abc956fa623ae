v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
test_access.sch   test-charge injection and test-bus selection
------------------------------------------------} -700 -980 0 0 0.4 0.4 {}
T {Expected at tt, vref 1.600 V
fire = 0: drive = vref, fire = 1: drive = 0 V
rising fire puts -Cinj vref = -320 fC on qinj (a positive step after the inverting preamplifier)
falling fire puts +320 fC back
tsel 0: bus open, 1: node1 (first integrator), 2: node2 (second integrator), 3: node3 (differentiator)
static current: leakage only} -700 -850 0 0 0.25 0.25 {}
C {ipin.sym} -700 -600 0 0 {name=p1 lab=fire}
C {ipin.sym} -700 -560 0 0 {name=p2 lab=fire_b}
C {ipin.sym} -700 -520 0 0 {name=p3 lab=ts0}
C {ipin.sym} -700 -480 0 0 {name=p4 lab=ts0_b}
C {ipin.sym} -700 -440 0 0 {name=p5 lab=ts1}
C {ipin.sym} -700 -400 0 0 {name=p6 lab=ts1_b}
C {iopin.sym} -700 -360 0 0 {name=p7 lab=vref}
C {iopin.sym} -700 -320 0 0 {name=p8 lab=node1}
C {iopin.sym} -700 -280 0 0 {name=p9 lab=node2}
C {iopin.sym} -700 -240 0 0 {name=p10 lab=node3}
C {iopin.sym} -700 -200 0 0 {name=p11 lab=qinj}
C {iopin.sym} -700 -160 0 0 {name=p12 lab=tbus}
C {iopin.sym} -700 -120 0 0 {name=p13 lab=vdd}
C {iopin.sym} -700 -80 0 0 {name=p14 lab=vss}
T {injection drive} -400 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -500 0 0 {name=MINJN l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -530 0 0 {name=l15 lab=drive}
C {lab_pin.sym} -380 -470 0 0 {name=l16 lab=vref}
C {lab_pin.sym} -420 -500 0 0 {name=l17 lab=fire_b}
C {lab_pin.sym} -380 -500 0 0 {name=l18 lab=vss}
T {vref switch, on while fire is low} -360 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -380 0 0 {name=MINJP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -410 0 0 {name=l19 lab=vref}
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
T {200 fF, 320 fC at vref} -130 -475 0 0 0.2 0.2 {}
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
