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
rest     1.760 V from the shared rest_divider, enabled and in sleep
hold     rest, 3.1 MOhm and 0.7 pF behind it
drive    hold while fire = 0, 0 V while fire = 1, floating for the dead time between
qinj     preamplifier virtual ground

rising fire puts -Cinj hold = -345 fC on qinj (a positive step after the inverting preamplifier)
falling fire takes it back, 89% within 0.5 us and the rest as hold recovers (3 us)
tsel 0: bus open, 1: node1 (first integrator), 2: node2 (second integrator), 3: node3 (differentiator)

branch          current
hold            none at rest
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
C {iopin.sym} -700 -120 0 0 {name=p14 lab=rest}
C {iopin.sym} -700 -80 0 0 {name=p12 lab=vdd}
C {iopin.sym} -700 -40 0 0 {name=p13 lab=vss}
T {injection drive} -400 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -500 0 0 {name=MINJN l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -530 0 0 {name=l15 lab=drive}
C {lab_pin.sym} -380 -470 0 0 {name=l16 lab=hold}
C {lab_pin.sym} -420 -500 0 0 {name=l17 lab=conn}
C {lab_pin.sym} -380 -500 0 0 {name=l18 lab=vss}
T {hold switch, on while conn is high} -360 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -380 0 0 {name=MINJP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -410 0 0 {name=l19 lab=hold}
C {lab_pin.sym} -380 -350 0 0 {name=l20 lab=drive}
C {lab_pin.sym} -420 -380 0 0 {name=l21 lab=conn_b}
C {lab_pin.sym} -380 -380 0 0 {name=l22 lab=vdd}
T {pairs MINJN for a flat Ron} -360 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -240 0 0 {name=MDIS l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -270 0 0 {name=l23 lab=drive}
C {lab_pin.sym} -380 -210 0 0 {name=l24 lab=vss}
C {lab_pin.sym} -420 -240 0 0 {name=l25 lab=dis}
C {lab_pin.sym} -380 -240 0 0 {name=l26 lab=vss}
T {pulls the drive to ground while dis is high} -360 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -150 -450 0 0 {name=CINJ model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -150 -480 0 0 {name=l27 lab=qinj}
C {lab_pin.sym} -150 -420 0 0 {name=l28 lab=drive}
T {200 fF, 345 fC at the rest level} -130 -475 0 0 0.2 0.2 {}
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
T {hold: the shared rest level through 3.1 MOhm and 0.7 pF, so a returning plate draws its charge here} -700 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -700 780 0 0 {name=r_hold1 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 750 0 0 {name=l_hold1_a lab=rest}
C {lab_pin.sym} -700 810 0 0 {name=l_hold1_b lab=rh1}
T {76 kOhm segment, as in rest_divider} -685 720 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -580 780 0 0 {name=r_hold2 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 750 0 0 {name=l_hold2_a lab=rh1}
C {lab_pin.sym} -580 810 0 0 {name=l_hold2_b lab=rh2}
C {sg13g2_pr/rppd.sym} -460 780 0 0 {name=r_hold3 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -460 750 0 0 {name=l_hold3_a lab=rh2}
C {lab_pin.sym} -460 810 0 0 {name=l_hold3_b lab=rh3}
C {sg13g2_pr/rppd.sym} -340 780 0 0 {name=r_hold4 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -340 750 0 0 {name=l_hold4_a lab=rh3}
C {lab_pin.sym} -340 810 0 0 {name=l_hold4_b lab=rh4}
C {sg13g2_pr/rppd.sym} -220 780 0 0 {name=r_hold5 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 750 0 0 {name=l_hold5_a lab=rh4}
C {lab_pin.sym} -220 810 0 0 {name=l_hold5_b lab=rh5}
C {sg13g2_pr/rppd.sym} -100 780 0 0 {name=r_hold6 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 750 0 0 {name=l_hold6_a lab=rh5}
C {lab_pin.sym} -100 810 0 0 {name=l_hold6_b lab=rh6}
C {sg13g2_pr/rppd.sym} 20 780 0 0 {name=r_hold7 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 750 0 0 {name=l_hold7_a lab=rh6}
C {lab_pin.sym} 20 810 0 0 {name=l_hold7_b lab=rh7}
C {sg13g2_pr/rppd.sym} 140 780 0 0 {name=r_hold8 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 750 0 0 {name=l_hold8_a lab=rh7}
C {lab_pin.sym} 140 810 0 0 {name=l_hold8_b lab=rh8}
C {sg13g2_pr/rppd.sym} 260 780 0 0 {name=r_hold9 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 750 0 0 {name=l_hold9_a lab=rh8}
C {lab_pin.sym} 260 810 0 0 {name=l_hold9_b lab=rh9}
C {sg13g2_pr/rppd.sym} 380 780 0 0 {name=r_hold10 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 750 0 0 {name=l_hold10_a lab=rh9}
C {lab_pin.sym} 380 810 0 0 {name=l_hold10_b lab=rh10}
C {sg13g2_pr/rppd.sym} 500 780 0 0 {name=r_hold11 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 750 0 0 {name=l_hold11_a lab=rh10}
C {lab_pin.sym} 500 810 0 0 {name=l_hold11_b lab=rh11}
C {sg13g2_pr/rppd.sym} 620 780 0 0 {name=r_hold12 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 750 0 0 {name=l_hold12_a lab=rh11}
C {lab_pin.sym} 620 810 0 0 {name=l_hold12_b lab=rh12}
C {sg13g2_pr/rppd.sym} 740 780 0 0 {name=r_hold13 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 750 0 0 {name=l_hold13_a lab=rh12}
C {lab_pin.sym} 740 810 0 0 {name=l_hold13_b lab=rh13}
C {sg13g2_pr/rppd.sym} 860 780 0 0 {name=r_hold14 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 750 0 0 {name=l_hold14_a lab=rh13}
C {lab_pin.sym} 860 810 0 0 {name=l_hold14_b lab=rh14}
C {sg13g2_pr/rppd.sym} 980 780 0 0 {name=r_hold15 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 750 0 0 {name=l_hold15_a lab=rh14}
C {lab_pin.sym} 980 810 0 0 {name=l_hold15_b lab=rh15}
C {sg13g2_pr/rppd.sym} 1100 780 0 0 {name=r_hold16 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 750 0 0 {name=l_hold16_a lab=rh15}
C {lab_pin.sym} 1100 810 0 0 {name=l_hold16_b lab=rh16}
C {sg13g2_pr/rppd.sym} 1220 780 0 0 {name=r_hold17 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 750 0 0 {name=l_hold17_a lab=rh16}
C {lab_pin.sym} 1220 810 0 0 {name=l_hold17_b lab=rh17}
C {sg13g2_pr/rppd.sym} 1340 780 0 0 {name=r_hold18 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 750 0 0 {name=l_hold18_a lab=rh17}
C {lab_pin.sym} 1340 810 0 0 {name=l_hold18_b lab=rh18}
C {sg13g2_pr/rppd.sym} 1460 780 0 0 {name=r_hold19 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 750 0 0 {name=l_hold19_a lab=rh18}
C {lab_pin.sym} 1460 810 0 0 {name=l_hold19_b lab=rh19}
C {sg13g2_pr/rppd.sym} 1580 780 0 0 {name=r_hold20 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 750 0 0 {name=l_hold20_a lab=rh19}
C {lab_pin.sym} 1580 810 0 0 {name=l_hold20_b lab=rh20}
C {sg13g2_pr/rppd.sym} -700 980 0 0 {name=r_hold21 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 950 0 0 {name=l_hold21_a lab=rh20}
C {lab_pin.sym} -700 1010 0 0 {name=l_hold21_b lab=rh21}
C {sg13g2_pr/rppd.sym} -580 980 0 0 {name=r_hold22 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 950 0 0 {name=l_hold22_a lab=rh21}
C {lab_pin.sym} -580 1010 0 0 {name=l_hold22_b lab=rh22}
C {sg13g2_pr/rppd.sym} -460 980 0 0 {name=r_hold23 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -460 950 0 0 {name=l_hold23_a lab=rh22}
C {lab_pin.sym} -460 1010 0 0 {name=l_hold23_b lab=rh23}
C {sg13g2_pr/rppd.sym} -340 980 0 0 {name=r_hold24 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -340 950 0 0 {name=l_hold24_a lab=rh23}
C {lab_pin.sym} -340 1010 0 0 {name=l_hold24_b lab=rh24}
C {sg13g2_pr/rppd.sym} -220 980 0 0 {name=r_hold25 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 950 0 0 {name=l_hold25_a lab=rh24}
C {lab_pin.sym} -220 1010 0 0 {name=l_hold25_b lab=rh25}
C {sg13g2_pr/rppd.sym} -100 980 0 0 {name=r_hold26 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 950 0 0 {name=l_hold26_a lab=rh25}
C {lab_pin.sym} -100 1010 0 0 {name=l_hold26_b lab=rh26}
C {sg13g2_pr/rppd.sym} 20 980 0 0 {name=r_hold27 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 950 0 0 {name=l_hold27_a lab=rh26}
C {lab_pin.sym} 20 1010 0 0 {name=l_hold27_b lab=rh27}
C {sg13g2_pr/rppd.sym} 140 980 0 0 {name=r_hold28 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 950 0 0 {name=l_hold28_a lab=rh27}
C {lab_pin.sym} 140 1010 0 0 {name=l_hold28_b lab=rh28}
C {sg13g2_pr/rppd.sym} 260 980 0 0 {name=r_hold29 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 950 0 0 {name=l_hold29_a lab=rh28}
C {lab_pin.sym} 260 1010 0 0 {name=l_hold29_b lab=rh29}
C {sg13g2_pr/rppd.sym} 380 980 0 0 {name=r_hold30 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 950 0 0 {name=l_hold30_a lab=rh29}
C {lab_pin.sym} 380 1010 0 0 {name=l_hold30_b lab=rh30}
C {sg13g2_pr/rppd.sym} 500 980 0 0 {name=r_hold31 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 950 0 0 {name=l_hold31_a lab=rh30}
C {lab_pin.sym} 500 1010 0 0 {name=l_hold31_b lab=rh31}
C {sg13g2_pr/rppd.sym} 620 980 0 0 {name=r_hold32 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 950 0 0 {name=l_hold32_a lab=rh31}
C {lab_pin.sym} 620 1010 0 0 {name=l_hold32_b lab=rh32}
C {sg13g2_pr/rppd.sym} 740 980 0 0 {name=r_hold33 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 950 0 0 {name=l_hold33_a lab=rh32}
C {lab_pin.sym} 740 1010 0 0 {name=l_hold33_b lab=rh33}
C {sg13g2_pr/rppd.sym} 860 980 0 0 {name=r_hold34 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 950 0 0 {name=l_hold34_a lab=rh33}
C {lab_pin.sym} 860 1010 0 0 {name=l_hold34_b lab=rh34}
C {sg13g2_pr/rppd.sym} 980 980 0 0 {name=r_hold35 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 950 0 0 {name=l_hold35_a lab=rh34}
C {lab_pin.sym} 980 1010 0 0 {name=l_hold35_b lab=rh35}
C {sg13g2_pr/rppd.sym} 1100 980 0 0 {name=r_hold36 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 950 0 0 {name=l_hold36_a lab=rh35}
C {lab_pin.sym} 1100 1010 0 0 {name=l_hold36_b lab=rh36}
C {sg13g2_pr/rppd.sym} 1220 980 0 0 {name=r_hold37 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 950 0 0 {name=l_hold37_a lab=rh36}
C {lab_pin.sym} 1220 1010 0 0 {name=l_hold37_b lab=rh37}
C {sg13g2_pr/rppd.sym} 1340 980 0 0 {name=r_hold38 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 950 0 0 {name=l_hold38_a lab=rh37}
C {lab_pin.sym} 1340 1010 0 0 {name=l_hold38_b lab=rh38}
C {sg13g2_pr/rppd.sym} 1460 980 0 0 {name=r_hold39 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 950 0 0 {name=l_hold39_a lab=rh38}
C {lab_pin.sym} 1460 1010 0 0 {name=l_hold39_b lab=rh39}
C {sg13g2_pr/rppd.sym} 1580 980 0 0 {name=r_hold40 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 950 0 0 {name=l_hold40_a lab=rh39}
C {lab_pin.sym} 1580 1010 0 0 {name=l_hold40_b lab=hold}
C {sg13g2_pr/cap_cmim.sym} -700 1260 0 0 {name=c_hold model=cap_cmim w=21.6u l=21.6u m=1 spiceprefix=X}
C {lab_pin.sym} -700 1230 0 0 {name=l_chold_a lab=hold}
C {lab_pin.sym} -700 1290 0 0 {name=l_chold_b lab=vss}
T {0.7 pF: the returning plate takes 0.39 V of the level from it at once} -685 1200 0 0 0.18 0.18 {}
T {break before make: conn and dis are never high together, each NOR waits for the end of the other chain} 1000 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -500 0 0 {name=MNCP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 0 {name=l_MNCP1_d lab=vdd}
C {lab_pin.sym} 1020 -470 0 0 {name=l_MNCP1_s lab=ncx}
C {lab_pin.sym} 980 -500 0 0 {name=l_MNCP1_g lab=fire}
C {lab_pin.sym} 1020 -500 0 0 {name=l_MNCP1_b lab=vdd}
T {NOR of fire and dis} 1040 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -380 0 0 {name=MNCP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -410 0 0 {name=l_MNCP2_d lab=ncx}
C {lab_pin.sym} 1020 -350 0 0 {name=l_MNCP2_s lab=nor_c}
C {lab_pin.sym} 980 -380 0 0 {name=l_MNCP2_g lab=dis}
C {lab_pin.sym} 1020 -380 0 0 {name=l_MNCP2_b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -240 0 0 {name=MNCN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 0 {name=l_MNCN1_d lab=nor_c}
C {lab_pin.sym} 1020 -210 0 0 {name=l_MNCN1_s lab=vss}
C {lab_pin.sym} 980 -240 0 0 {name=l_MNCN1_g lab=fire}
C {lab_pin.sym} 1020 -240 0 0 {name=l_MNCN1_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -240 0 0 {name=MNCN2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -270 0 0 {name=l_MNCN2_d lab=nor_c}
C {lab_pin.sym} 1140 -210 0 0 {name=l_MNCN2_s lab=vss}
C {lab_pin.sym} 1100 -240 0 0 {name=l_MNCN2_g lab=dis}
C {lab_pin.sym} 1140 -240 0 0 {name=l_MNCN2_b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=MCBP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l_MCBP_d lab=vdd}
C {lab_pin.sym} 1020 -70 0 0 {name=l_MCBP_s lab=conn_b}
C {lab_pin.sym} 980 -100 0 0 {name=l_MCBP_g lab=nor_c}
C {lab_pin.sym} 1020 -100 0 0 {name=l_MCBP_b lab=vdd}
T {conn_b, gate of MINJP} 1040 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 20 0 0 {name=MCBN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -10 0 0 {name=l_MCBN_d lab=conn_b}
C {lab_pin.sym} 1020 50 0 0 {name=l_MCBN_s lab=vss}
C {lab_pin.sym} 980 20 0 0 {name=l_MCBN_g lab=nor_c}
C {lab_pin.sym} 1020 20 0 0 {name=l_MCBN_b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -100 0 0 {name=MCOP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -130 0 0 {name=l_MCOP_d lab=vdd}
C {lab_pin.sym} 1140 -70 0 0 {name=l_MCOP_s lab=conn}
C {lab_pin.sym} 1100 -100 0 0 {name=l_MCOP_g lab=conn_b}
C {lab_pin.sym} 1140 -100 0 0 {name=l_MCOP_b lab=vdd}
T {conn, gate of MINJN} 1160 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 20 0 0 {name=MCON l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -10 0 0 {name=l_MCON_d lab=conn}
C {lab_pin.sym} 1140 50 0 0 {name=l_MCON_s lab=vss}
C {lab_pin.sym} 1100 20 0 0 {name=l_MCON_g lab=conn_b}
C {lab_pin.sym} 1140 20 0 0 {name=l_MCON_b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -500 0 0 {name=MNDP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 0 {name=l_MNDP1_d lab=vdd}
C {lab_pin.sym} 1420 -470 0 0 {name=l_MNDP1_s lab=ndx}
C {lab_pin.sym} 1380 -500 0 0 {name=l_MNDP1_g lab=fire_b}
C {lab_pin.sym} 1420 -500 0 0 {name=l_MNDP1_b lab=vdd}
T {NOR of fire_b and conn} 1440 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -380 0 0 {name=MNDP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -410 0 0 {name=l_MNDP2_d lab=ndx}
C {lab_pin.sym} 1420 -350 0 0 {name=l_MNDP2_s lab=nor_d}
C {lab_pin.sym} 1380 -380 0 0 {name=l_MNDP2_g lab=conn}
C {lab_pin.sym} 1420 -380 0 0 {name=l_MNDP2_b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -240 0 0 {name=MNDN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 0 {name=l_MNDN1_d lab=nor_d}
C {lab_pin.sym} 1420 -210 0 0 {name=l_MNDN1_s lab=vss}
C {lab_pin.sym} 1380 -240 0 0 {name=l_MNDN1_g lab=fire_b}
C {lab_pin.sym} 1420 -240 0 0 {name=l_MNDN1_b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -240 0 0 {name=MNDN2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -270 0 0 {name=l_MNDN2_d lab=nor_d}
C {lab_pin.sym} 1540 -210 0 0 {name=l_MNDN2_s lab=vss}
C {lab_pin.sym} 1500 -240 0 0 {name=l_MNDN2_g lab=conn}
C {lab_pin.sym} 1540 -240 0 0 {name=l_MNDN2_b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=MDBP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l_MDBP_d lab=vdd}
C {lab_pin.sym} 1420 -70 0 0 {name=l_MDBP_s lab=dis_b}
C {lab_pin.sym} 1380 -100 0 0 {name=l_MDBP_g lab=nor_d}
C {lab_pin.sym} 1420 -100 0 0 {name=l_MDBP_b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 20 0 0 {name=MDBN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -10 0 0 {name=l_MDBN_d lab=dis_b}
C {lab_pin.sym} 1420 50 0 0 {name=l_MDBN_s lab=vss}
C {lab_pin.sym} 1380 20 0 0 {name=l_MDBN_g lab=nor_d}
C {lab_pin.sym} 1420 20 0 0 {name=l_MDBN_b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 -100 0 0 {name=MDOP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -130 0 0 {name=l_MDOP_d lab=vdd}
C {lab_pin.sym} 1540 -70 0 0 {name=l_MDOP_s lab=dis}
C {lab_pin.sym} 1500 -100 0 0 {name=l_MDOP_g lab=dis_b}
C {lab_pin.sym} 1540 -100 0 0 {name=l_MDOP_b lab=vdd}
T {dis, gate of MDIS} 1560 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 20 0 0 {name=MDON l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -10 0 0 {name=l_MDON_d lab=dis}
C {lab_pin.sym} 1540 50 0 0 {name=l_MDON_s lab=vss}
C {lab_pin.sym} 1500 20 0 0 {name=l_MDON_g lab=dis_b}
C {lab_pin.sym} 1540 20 0 0 {name=l_MDON_b lab=vss}
