v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
rest_divider.sch   test-charge rest level, shared by a channel array
------------------------------------------------} -700 -700 0 0 0.4 0.4 {}
T {Expected at tt, vdd 3.3 V

node     voltage
rest     1.760 V, 16/30 of vdd, enabled and in sleep

branch          current
divider         0.96 uA from vdd, never switched off

source resistance 0.86 MOhm, with c_rest 5 pF: 4.3 us
sixteen plates returning at once: every hold level back within 0.1% in about 135 us} -700 -540 0 0 0.25 0.25 {}
C {iopin.sym} -700 -200 0 0 {name=p1 lab=rest}
C {iopin.sym} -700 -160 0 0 {name=p2 lab=vdd}
C {iopin.sym} -700 -120 0 0 {name=p3 lab=vss}
T {upper leg, 21 matched segments from vdd} -700 0 0 0 0.25 0.25 {}
T {lower leg, 24 matched segments to vss} -700 500 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -700 140 0 0 {name=r_up1 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 110 0 0 {name=l_r_up1_a lab=vdd}
C {lab_pin.sym} -700 170 0 0 {name=l_r_up1_b lab=ru1}
T {76 kOhm matched segment} -685 80 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -580 140 0 0 {name=r_up2 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 110 0 0 {name=l_r_up2_a lab=ru1}
C {lab_pin.sym} -580 170 0 0 {name=l_r_up2_b lab=ru2}
C {sg13g2_pr/rppd.sym} -460 140 0 0 {name=r_up3 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -460 110 0 0 {name=l_r_up3_a lab=ru2}
C {lab_pin.sym} -460 170 0 0 {name=l_r_up3_b lab=ru3}
C {sg13g2_pr/rppd.sym} -340 140 0 0 {name=r_up4 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -340 110 0 0 {name=l_r_up4_a lab=ru3}
C {lab_pin.sym} -340 170 0 0 {name=l_r_up4_b lab=ru4}
C {sg13g2_pr/rppd.sym} -220 140 0 0 {name=r_up5 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 110 0 0 {name=l_r_up5_a lab=ru4}
C {lab_pin.sym} -220 170 0 0 {name=l_r_up5_b lab=ru5}
C {sg13g2_pr/rppd.sym} -100 140 0 0 {name=r_up6 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 110 0 0 {name=l_r_up6_a lab=ru5}
C {lab_pin.sym} -100 170 0 0 {name=l_r_up6_b lab=ru6}
C {sg13g2_pr/rppd.sym} 20 140 0 0 {name=r_up7 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 110 0 0 {name=l_r_up7_a lab=ru6}
C {lab_pin.sym} 20 170 0 0 {name=l_r_up7_b lab=ru7}
C {sg13g2_pr/rppd.sym} 140 140 0 0 {name=r_up8 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 110 0 0 {name=l_r_up8_a lab=ru7}
C {lab_pin.sym} 140 170 0 0 {name=l_r_up8_b lab=ru8}
C {sg13g2_pr/rppd.sym} 260 140 0 0 {name=r_up9 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 110 0 0 {name=l_r_up9_a lab=ru8}
C {lab_pin.sym} 260 170 0 0 {name=l_r_up9_b lab=ru9}
C {sg13g2_pr/rppd.sym} 380 140 0 0 {name=r_up10 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 110 0 0 {name=l_r_up10_a lab=ru9}
C {lab_pin.sym} 380 170 0 0 {name=l_r_up10_b lab=ru10}
C {sg13g2_pr/rppd.sym} 500 140 0 0 {name=r_up11 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 110 0 0 {name=l_r_up11_a lab=ru10}
C {lab_pin.sym} 500 170 0 0 {name=l_r_up11_b lab=ru11}
C {sg13g2_pr/rppd.sym} 620 140 0 0 {name=r_up12 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 110 0 0 {name=l_r_up12_a lab=ru11}
C {lab_pin.sym} 620 170 0 0 {name=l_r_up12_b lab=ru12}
C {sg13g2_pr/rppd.sym} -700 340 0 0 {name=r_up13 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 310 0 0 {name=l_r_up13_a lab=ru12}
C {lab_pin.sym} -700 370 0 0 {name=l_r_up13_b lab=ru13}
C {sg13g2_pr/rppd.sym} -580 340 0 0 {name=r_up14 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 310 0 0 {name=l_r_up14_a lab=ru13}
C {lab_pin.sym} -580 370 0 0 {name=l_r_up14_b lab=ru14}
C {sg13g2_pr/rppd.sym} -460 340 0 0 {name=r_up15 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -460 310 0 0 {name=l_r_up15_a lab=ru14}
C {lab_pin.sym} -460 370 0 0 {name=l_r_up15_b lab=ru15}
C {sg13g2_pr/rppd.sym} -340 340 0 0 {name=r_up16 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -340 310 0 0 {name=l_r_up16_a lab=ru15}
C {lab_pin.sym} -340 370 0 0 {name=l_r_up16_b lab=ru16}
C {sg13g2_pr/rppd.sym} -220 340 0 0 {name=r_up17 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 310 0 0 {name=l_r_up17_a lab=ru16}
C {lab_pin.sym} -220 370 0 0 {name=l_r_up17_b lab=ru17}
C {sg13g2_pr/rppd.sym} -100 340 0 0 {name=r_up18 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 310 0 0 {name=l_r_up18_a lab=ru17}
C {lab_pin.sym} -100 370 0 0 {name=l_r_up18_b lab=ru18}
C {sg13g2_pr/rppd.sym} 20 340 0 0 {name=r_up19 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 310 0 0 {name=l_r_up19_a lab=ru18}
C {lab_pin.sym} 20 370 0 0 {name=l_r_up19_b lab=ru19}
C {sg13g2_pr/rppd.sym} 140 340 0 0 {name=r_up20 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 310 0 0 {name=l_r_up20_a lab=ru19}
C {lab_pin.sym} 140 370 0 0 {name=l_r_up20_b lab=ru20}
C {sg13g2_pr/rppd.sym} 260 340 0 0 {name=r_up21 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 310 0 0 {name=l_r_up21_a lab=ru20}
C {lab_pin.sym} 260 370 0 0 {name=l_r_up21_b lab=rest}
T {tap below it} 275 280 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -700 640 0 0 {name=r_dn1 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 610 0 0 {name=l_r_dn1_a lab=rest}
C {lab_pin.sym} -700 670 0 0 {name=l_r_dn1_b lab=rd1}
T {same segment} -685 580 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -580 640 0 0 {name=r_dn2 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 610 0 0 {name=l_r_dn2_a lab=rd1}
C {lab_pin.sym} -580 670 0 0 {name=l_r_dn2_b lab=rd2}
C {sg13g2_pr/rppd.sym} -460 640 0 0 {name=r_dn3 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -460 610 0 0 {name=l_r_dn3_a lab=rd2}
C {lab_pin.sym} -460 670 0 0 {name=l_r_dn3_b lab=rd3}
C {sg13g2_pr/rppd.sym} -340 640 0 0 {name=r_dn4 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -340 610 0 0 {name=l_r_dn4_a lab=rd3}
C {lab_pin.sym} -340 670 0 0 {name=l_r_dn4_b lab=rd4}
C {sg13g2_pr/rppd.sym} -220 640 0 0 {name=r_dn5 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 610 0 0 {name=l_r_dn5_a lab=rd4}
C {lab_pin.sym} -220 670 0 0 {name=l_r_dn5_b lab=rd5}
C {sg13g2_pr/rppd.sym} -100 640 0 0 {name=r_dn6 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 610 0 0 {name=l_r_dn6_a lab=rd5}
C {lab_pin.sym} -100 670 0 0 {name=l_r_dn6_b lab=rd6}
C {sg13g2_pr/rppd.sym} 20 640 0 0 {name=r_dn7 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 610 0 0 {name=l_r_dn7_a lab=rd6}
C {lab_pin.sym} 20 670 0 0 {name=l_r_dn7_b lab=rd7}
C {sg13g2_pr/rppd.sym} 140 640 0 0 {name=r_dn8 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 610 0 0 {name=l_r_dn8_a lab=rd7}
C {lab_pin.sym} 140 670 0 0 {name=l_r_dn8_b lab=rd8}
C {sg13g2_pr/rppd.sym} 260 640 0 0 {name=r_dn9 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 610 0 0 {name=l_r_dn9_a lab=rd8}
C {lab_pin.sym} 260 670 0 0 {name=l_r_dn9_b lab=rd9}
C {sg13g2_pr/rppd.sym} 380 640 0 0 {name=r_dn10 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 610 0 0 {name=l_r_dn10_a lab=rd9}
C {lab_pin.sym} 380 670 0 0 {name=l_r_dn10_b lab=rd10}
C {sg13g2_pr/rppd.sym} 500 640 0 0 {name=r_dn11 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 610 0 0 {name=l_r_dn11_a lab=rd10}
C {lab_pin.sym} 500 670 0 0 {name=l_r_dn11_b lab=rd11}
C {sg13g2_pr/rppd.sym} 620 640 0 0 {name=r_dn12 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 610 0 0 {name=l_r_dn12_a lab=rd11}
C {lab_pin.sym} 620 670 0 0 {name=l_r_dn12_b lab=rd12}
C {sg13g2_pr/rppd.sym} -700 840 0 0 {name=r_dn13 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 810 0 0 {name=l_r_dn13_a lab=rd12}
C {lab_pin.sym} -700 870 0 0 {name=l_r_dn13_b lab=rd13}
C {sg13g2_pr/rppd.sym} -580 840 0 0 {name=r_dn14 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 810 0 0 {name=l_r_dn14_a lab=rd13}
C {lab_pin.sym} -580 870 0 0 {name=l_r_dn14_b lab=rd14}
C {sg13g2_pr/rppd.sym} -460 840 0 0 {name=r_dn15 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -460 810 0 0 {name=l_r_dn15_a lab=rd14}
C {lab_pin.sym} -460 870 0 0 {name=l_r_dn15_b lab=rd15}
C {sg13g2_pr/rppd.sym} -340 840 0 0 {name=r_dn16 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -340 810 0 0 {name=l_r_dn16_a lab=rd15}
C {lab_pin.sym} -340 870 0 0 {name=l_r_dn16_b lab=rd16}
C {sg13g2_pr/rppd.sym} -220 840 0 0 {name=r_dn17 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 810 0 0 {name=l_r_dn17_a lab=rd16}
C {lab_pin.sym} -220 870 0 0 {name=l_r_dn17_b lab=rd17}
C {sg13g2_pr/rppd.sym} -100 840 0 0 {name=r_dn18 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 810 0 0 {name=l_r_dn18_a lab=rd17}
C {lab_pin.sym} -100 870 0 0 {name=l_r_dn18_b lab=rd18}
C {sg13g2_pr/rppd.sym} 20 840 0 0 {name=r_dn19 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 810 0 0 {name=l_r_dn19_a lab=rd18}
C {lab_pin.sym} 20 870 0 0 {name=l_r_dn19_b lab=rd19}
C {sg13g2_pr/rppd.sym} 140 840 0 0 {name=r_dn20 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 810 0 0 {name=l_r_dn20_a lab=rd19}
C {lab_pin.sym} 140 870 0 0 {name=l_r_dn20_b lab=rd20}
C {sg13g2_pr/rppd.sym} 260 840 0 0 {name=r_dn21 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 810 0 0 {name=l_r_dn21_a lab=rd20}
C {lab_pin.sym} 260 870 0 0 {name=l_r_dn21_b lab=rd21}
C {sg13g2_pr/rppd.sym} 380 840 0 0 {name=r_dn22 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 810 0 0 {name=l_r_dn22_a lab=rd21}
C {lab_pin.sym} 380 870 0 0 {name=l_r_dn22_b lab=rd22}
C {sg13g2_pr/rppd.sym} 500 840 0 0 {name=r_dn23 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 810 0 0 {name=l_r_dn23_a lab=rd22}
C {lab_pin.sym} 500 870 0 0 {name=l_r_dn23_b lab=rd23}
C {sg13g2_pr/rppd.sym} 620 840 0 0 {name=r_dn24 w=0.5u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 810 0 0 {name=l_r_dn24_a lab=rd23}
C {lab_pin.sym} 620 870 0 0 {name=l_r_dn24_b lab=vss}
C {sg13g2_pr/cap_cmim.sym} -700 1100 0 0 {name=c_rest model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} -700 1070 0 0 {name=l_c_a lab=rest}
C {lab_pin.sym} -700 1130 0 0 {name=l_c_b lab=vss}
T {5 pF: holds the level while the hold capacitors of the channels recharge} -685 1040 0 0 0.18 0.18 {}
