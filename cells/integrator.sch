v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
integrator.sch   Sallen-Key integrator with trim pads
----------------------------------------------------------------} -700 -1300 0 0 0.4 0.4 {}
C {ipin.sym} -600 -1100 0 0 {name=p1 lab=in}
C {opin.sym} -600 -1060 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -1020 0 0 {name=p3 lab=ibias}
C {ipin.sym} -600 -980 0 0 {name=p4 lab=en}
C {ipin.sym} -600 -940 0 0 {name=p5 lab=en_b}
C {ipin.sym} -600 -900 0 0 {name=p6 lab=t0}
C {ipin.sym} -600 -860 0 0 {name=p7 lab=t1}
C {ipin.sym} -600 -820 0 0 {name=p8 lab=t2}
C {ipin.sym} -600 -780 0 0 {name=p9 lab=t3}
C {ipin.sym} -600 -740 0 0 {name=p10 lab=t0_b}
C {ipin.sym} -600 -700 0 0 {name=p11 lab=t1_b}
C {ipin.sym} -600 -660 0 0 {name=p12 lab=t2_b}
C {ipin.sym} -600 -620 0 0 {name=p13 lab=t3_b}
C {iopin.sym} -600 -580 0 0 {name=p14 lab=vdd}
C {iopin.sym} -600 -540 0 0 {name=p15 lab=vss}
T {Operating point at tt (3.3 V, 27 C, in = 0.8 V, code 8)
in, mid, sum     0.800 V
ps               1.570 V
out              0.801 V
ibias            2.379 V
nbias            1.055 V
MPD, MPN, MND    10 uA
MPS, MPF         40 uA
MNF, MNS         320 uA
from vdd         381 uA} -700 -400 0 0 0.25 0.25 {}
T {----------------------------------------
Filter resistors
----------------------------------------} 0 -1250 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 40 -1080 0 0 {name=R1 w=1u l=12.22u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -1110 0 0 {name=l1 lab=in}
C {lab_pin.sym} 40 -1050 0 0 {name=l2 lab=ra1}
T {3.21 kOhm unit, 180 ns at code 8} 80 -1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -1080 0 0 {name=R2 w=1u l=12.22u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -1110 0 0 {name=l3 lab=ra1}
C {lab_pin.sym} 300 -1050 0 0 {name=l4 lab=ra2}
T {3.21 kOhm unit} 340 -1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 -1080 0 0 {name=R3 w=1u l=12.22u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -1110 0 0 {name=l5 lab=ra2}
C {lab_pin.sym} 560 -1050 0 0 {name=l6 lab=ra3}
T {3.21 kOhm unit} 600 -1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 -1080 0 0 {name=R4 w=1u l=12.22u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -1110 0 0 {name=l7 lab=ra3}
C {lab_pin.sym} 820 -1050 0 0 {name=l8 lab=mid}
T {3.21 kOhm unit} 860 -1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 -920 0 0 {name=R5 w=1u l=12.22u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -950 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 40 -890 0 0 {name=l10 lab=rb1}
T {3.21 kOhm unit} 80 -930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -920 0 0 {name=R6 w=1u l=12.22u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -950 0 0 {name=l11 lab=rb1}
C {lab_pin.sym} 300 -890 0 0 {name=l12 lab=rb2}
T {3.21 kOhm unit} 340 -930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 -920 0 0 {name=R7 w=1u l=12.22u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -950 0 0 {name=l13 lab=rb2}
C {lab_pin.sym} 560 -890 0 0 {name=l14 lab=rb3}
T {3.21 kOhm unit} 600 -930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 -920 0 0 {name=R8 w=1u l=12.22u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -950 0 0 {name=l15 lab=rb3}
C {lab_pin.sym} 820 -890 0 0 {name=l16 lab=sum}
T {3.21 kOhm unit} 860 -930 0 0 0.2 0.2 {}
T {----------------------------------------
C1 bank, mid to out
----------------------------------------} 0 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 40 -600 0 0 {name=C1B model=cap_cmim w=36.77u l=36.77u m=1 spiceprefix=X}
C {lab_pin.sym} 40 -630 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 40 -570 0 0 {name=l18 lab=out}
T {C1 base 2.034 pF, bottom plate on out.
C1B and C2B are each cut by 2.8% of their
bank's total at code 8, which centres f0 with
the drawn wiring and MIM fringe of the layout} 80 -610 0 0 0.2 0.2 {}
T {C2/C1 gives d = 1.92 unloaded, because the next stage's
current in the follower lowers the damping in the channel} 40 -400 0 0 0.2 0.2 {}
T {bit 0, 1 x 0.127 pF} 400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -600 0 0 {name=C1T0 model=cap_cmim w=9.155u l=9.155u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -630 0 0 {name=l21 lab=mid}
C {lab_pin.sym} 400 -570 0 0 {name=l22 lab=c1p0}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -600 0 0 {name=MTN0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -630 0 1 {name=l25 lab=out}
C {lab_pin.sym} 780 -570 0 1 {name=l26 lab=c1p0}
C {lab_pin.sym} 740 -600 0 0 {name=l27 lab=t0}
C {lab_pin.sym} 780 -600 0 1 {name=l28 lab=vss}
T {gate on the out side,
Ron x C 0.64 ns at ss_cold} 860 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -460 0 0 {name=MTP0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -490 0 1 {name=l29 lab=out}
C {lab_pin.sym} 780 -430 0 1 {name=l30 lab=c1p0}
C {lab_pin.sym} 740 -460 0 0 {name=l31 lab=t0_b}
C {lab_pin.sym} 780 -460 0 1 {name=l32 lab=vdd}
T {scaled with the bit} 860 -480 0 0 0.2 0.2 {}
T {bit 1, 2 x 0.127 pF} 1300 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -600 0 0 {name=C1T1a model=cap_cmim w=9.155u l=9.155u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -630 0 0 {name=l33 lab=mid}
C {lab_pin.sym} 1300 -570 0 0 {name=l34 lab=c1p1}
C {sg13g2_pr/cap_cmim.sym} 1380 -600 0 0 {name=C1T1b model=cap_cmim w=9.155u l=9.155u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 -630 0 0 {name=l35 lab=mid}
C {lab_pin.sym} 1380 -570 0 0 {name=l36 lab=c1p1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 -600 0 0 {name=MTN1 l=0.6u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -630 0 1 {name=l39 lab=out}
C {lab_pin.sym} 1760 -570 0 1 {name=l40 lab=c1p1}
C {lab_pin.sym} 1720 -600 0 0 {name=l41 lab=t1}
C {lab_pin.sym} 1760 -600 0 1 {name=l42 lab=vss}
T {gate on the out side,
Ron x C 0.64 ns at ss_cold} 1840 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -460 0 0 {name=MTP1 l=0.5u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -490 0 1 {name=l43 lab=out}
C {lab_pin.sym} 1760 -430 0 1 {name=l44 lab=c1p1}
C {lab_pin.sym} 1720 -460 0 0 {name=l45 lab=t1_b}
C {lab_pin.sym} 1760 -460 0 1 {name=l46 lab=vdd}
T {scaled with the bit} 1840 -480 0 0 0.2 0.2 {}
T {bit 2, 4 x 0.127 pF} 2280 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2280 -600 0 0 {name=C1T2a model=cap_cmim w=9.155u l=9.155u m=1 spiceprefix=X}
C {lab_pin.sym} 2280 -630 0 0 {name=l47 lab=mid}
C {lab_pin.sym} 2280 -570 0 0 {name=l48 lab=c1p2}
C {sg13g2_pr/cap_cmim.sym} 2360 -600 0 0 {name=C1T2b model=cap_cmim w=9.155u l=9.155u m=1 spiceprefix=X}
C {lab_pin.sym} 2360 -630 0 0 {name=l49 lab=mid}
C {lab_pin.sym} 2360 -570 0 0 {name=l50 lab=c1p2}
C {sg13g2_pr/cap_cmim.sym} 2440 -600 0 0 {name=C1T2c model=cap_cmim w=9.155u l=9.155u m=1 spiceprefix=X}
C {lab_pin.sym} 2440 -630 0 0 {name=l51 lab=mid}
C {lab_pin.sym} 2440 -570 0 0 {name=l52 lab=c1p2}
C {sg13g2_pr/cap_cmim.sym} 2520 -600 0 0 {name=C1T2d model=cap_cmim w=9.155u l=9.155u m=1 spiceprefix=X}
C {lab_pin.sym} 2520 -630 0 0 {name=l53 lab=mid}
C {lab_pin.sym} 2520 -570 0 0 {name=l54 lab=c1p2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 -600 0 0 {name=MTN2 l=0.6u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -630 0 1 {name=l57 lab=out}
C {lab_pin.sym} 2900 -570 0 1 {name=l58 lab=c1p2}
C {lab_pin.sym} 2860 -600 0 0 {name=l59 lab=t2}
C {lab_pin.sym} 2900 -600 0 1 {name=l60 lab=vss}
T {gate on the out side,
Ron x C 0.64 ns at ss_cold} 2980 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 -460 0 0 {name=MTP2 l=0.5u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 -490 0 1 {name=l61 lab=out}
C {lab_pin.sym} 2900 -430 0 1 {name=l62 lab=c1p2}
C {lab_pin.sym} 2860 -460 0 0 {name=l63 lab=t2_b}
C {lab_pin.sym} 2900 -460 0 1 {name=l64 lab=vdd}
T {scaled with the bit} 2980 -480 0 0 0.2 0.2 {}
T {bit 3, 8 x 0.127 pF} 3420 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3420 -600 0 0 {name=C1T3a model=cap_cmim w=9.155u l=9.155u m=1 spiceprefix=X}
C {lab_pin.sym} 3420 -630 0 0 {name=l65 lab=mid}
C {lab_pin.sym} 3420 -570 0 0 {name=l66 lab=c1p3}
C {sg13g2_pr/cap_cmim.sym} 3500 -600 0 0 {name=C1T3b model=cap_cmim w=9.155u l=9.155u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -630 0 0 {name=l67 lab=mid}
C {lab_pin.sym} 3500 -570 0 0 {name=l68 lab=c1p3}
C {sg13g2_pr/cap_cmim.sym} 3580 -600 0 0 {name=C1T3c model=cap_cmim w=9.155u l=9.155u m=1 spiceprefix=X}
C {lab_pin.sym} 3580 -630 0 0 {name=l69 lab=mid}
C {lab_pin.sym} 3580 -570 0 0 {name=l70 lab=c1p3}
C {sg13g2_pr/cap_cmim.sym} 3660 -600 0 0 {name=C1T3d model=cap_cmim w=9.155u l=9.155u m=1 spiceprefix=X}
C {lab_pin.sym} 3660 -630 0 0 {name=l71 lab=mid}
C {lab_pin.sym} 3660 -570 0 0 {name=l72 lab=c1p3}
C {sg13g2_pr/cap_cmim.sym} 3740 -600 0 0 {name=C1T3e model=cap_cmim w=9.155u l=9.155u m=1 spiceprefix=X}
C {lab_pin.sym} 3740 -630 0 0 {name=l73 lab=mid}
C {lab_pin.sym} 3740 -570 0 0 {name=l74 lab=c1p3}
C {sg13g2_pr/cap_cmim.sym} 3820 -600 0 0 {name=C1T3f model=cap_cmim w=9.155u l=9.155u m=1 spiceprefix=X}
C {lab_pin.sym} 3820 -630 0 0 {name=l75 lab=mid}
C {lab_pin.sym} 3820 -570 0 0 {name=l76 lab=c1p3}
C {sg13g2_pr/cap_cmim.sym} 3900 -600 0 0 {name=C1T3g model=cap_cmim w=9.155u l=9.155u m=1 spiceprefix=X}
C {lab_pin.sym} 3900 -630 0 0 {name=l77 lab=mid}
C {lab_pin.sym} 3900 -570 0 0 {name=l78 lab=c1p3}
C {sg13g2_pr/cap_cmim.sym} 3980 -600 0 0 {name=C1T3h model=cap_cmim w=9.155u l=9.155u m=1 spiceprefix=X}
C {lab_pin.sym} 3980 -630 0 0 {name=l79 lab=mid}
C {lab_pin.sym} 3980 -570 0 0 {name=l80 lab=c1p3}
C {sg13g2_pr/sg13_hv_nmos.sym} 4340 -600 0 0 {name=MTN3 l=0.6u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4360 -630 0 1 {name=l83 lab=out}
C {lab_pin.sym} 4360 -570 0 1 {name=l84 lab=c1p3}
C {lab_pin.sym} 4320 -600 0 0 {name=l85 lab=t3}
C {lab_pin.sym} 4360 -600 0 1 {name=l86 lab=vss}
T {gate on the out side,
Ron x C 0.64 ns at ss_cold} 4440 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4340 -460 0 0 {name=MTP3 l=0.5u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4360 -490 0 1 {name=l87 lab=out}
C {lab_pin.sym} 4360 -430 0 1 {name=l88 lab=c1p3}
C {lab_pin.sym} 4320 -460 0 0 {name=l89 lab=t3_b}
C {lab_pin.sym} 4360 -460 0 1 {name=l90 lab=vdd}
T {scaled with the bit} 4440 -480 0 0 0.2 0.2 {}
T {----------------------------------------
C2 bank, sum to vss
----------------------------------------} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 40 -120 0 0 {name=C2B model=cap_cmim w=34.86u l=34.86u m=1 spiceprefix=X}
C {lab_pin.sym} 40 -150 0 0 {name=l91 lab=sum}
C {lab_pin.sym} 40 -90 0 0 {name=l92 lab=vss}
T {C2 base 1.828 pF, bottom plate on vss.
Cut with C1B, so d stays} 80 -130 0 0 0.2 0.2 {}
T {bit 0, 1 x 0.114 pF} 400 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -120 0 0 {name=C2T0 model=cap_cmim w=8.68u l=8.68u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -150 0 0 {name=l93 lab=sum}
C {lab_pin.sym} 400 -90 0 0 {name=l94 lab=c2p0}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -120 0 0 {name=MSW0 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -150 0 1 {name=l97 lab=c2p0}
C {lab_pin.sym} 780 -90 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 740 -120 0 0 {name=l99 lab=t0}
C {lab_pin.sym} 780 -120 0 1 {name=l100 lab=vss}
T {Ron x C 0.44 ns at ss_cold} 860 -140 0 0 0.2 0.2 {}
T {bit 1, 2 x 0.114 pF} 1300 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -120 0 0 {name=C2T1a model=cap_cmim w=8.68u l=8.68u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -150 0 0 {name=l101 lab=sum}
C {lab_pin.sym} 1300 -90 0 0 {name=l102 lab=c2p1}
C {sg13g2_pr/cap_cmim.sym} 1380 -120 0 0 {name=C2T1b model=cap_cmim w=8.68u l=8.68u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 -150 0 0 {name=l103 lab=sum}
C {lab_pin.sym} 1380 -90 0 0 {name=l104 lab=c2p1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 -120 0 0 {name=MSW1 l=0.6u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -150 0 1 {name=l107 lab=c2p1}
C {lab_pin.sym} 1760 -90 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 1720 -120 0 0 {name=l109 lab=t1}
C {lab_pin.sym} 1760 -120 0 1 {name=l110 lab=vss}
T {Ron x C 0.44 ns at ss_cold} 1840 -140 0 0 0.2 0.2 {}
T {bit 2, 4 x 0.114 pF} 2280 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2280 -120 0 0 {name=C2T2a model=cap_cmim w=8.68u l=8.68u m=1 spiceprefix=X}
C {lab_pin.sym} 2280 -150 0 0 {name=l111 lab=sum}
C {lab_pin.sym} 2280 -90 0 0 {name=l112 lab=c2p2}
C {sg13g2_pr/cap_cmim.sym} 2360 -120 0 0 {name=C2T2b model=cap_cmim w=8.68u l=8.68u m=1 spiceprefix=X}
C {lab_pin.sym} 2360 -150 0 0 {name=l113 lab=sum}
C {lab_pin.sym} 2360 -90 0 0 {name=l114 lab=c2p2}
C {sg13g2_pr/cap_cmim.sym} 2440 -120 0 0 {name=C2T2c model=cap_cmim w=8.68u l=8.68u m=1 spiceprefix=X}
C {lab_pin.sym} 2440 -150 0 0 {name=l115 lab=sum}
C {lab_pin.sym} 2440 -90 0 0 {name=l116 lab=c2p2}
C {sg13g2_pr/cap_cmim.sym} 2520 -120 0 0 {name=C2T2d model=cap_cmim w=8.68u l=8.68u m=1 spiceprefix=X}
C {lab_pin.sym} 2520 -150 0 0 {name=l117 lab=sum}
C {lab_pin.sym} 2520 -90 0 0 {name=l118 lab=c2p2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 -120 0 0 {name=MSW2 l=0.6u w=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -150 0 1 {name=l121 lab=c2p2}
C {lab_pin.sym} 2900 -90 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 2860 -120 0 0 {name=l123 lab=t2}
C {lab_pin.sym} 2900 -120 0 1 {name=l124 lab=vss}
T {Ron x C 0.44 ns at ss_cold} 2980 -140 0 0 0.2 0.2 {}
T {bit 3, 8 x 0.114 pF} 3420 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3420 -120 0 0 {name=C2T3a model=cap_cmim w=8.68u l=8.68u m=1 spiceprefix=X}
C {lab_pin.sym} 3420 -150 0 0 {name=l125 lab=sum}
C {lab_pin.sym} 3420 -90 0 0 {name=l126 lab=c2p3}
C {sg13g2_pr/cap_cmim.sym} 3500 -120 0 0 {name=C2T3b model=cap_cmim w=8.68u l=8.68u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -150 0 0 {name=l127 lab=sum}
C {lab_pin.sym} 3500 -90 0 0 {name=l128 lab=c2p3}
C {sg13g2_pr/cap_cmim.sym} 3580 -120 0 0 {name=C2T3c model=cap_cmim w=8.68u l=8.68u m=1 spiceprefix=X}
C {lab_pin.sym} 3580 -150 0 0 {name=l129 lab=sum}
C {lab_pin.sym} 3580 -90 0 0 {name=l130 lab=c2p3}
C {sg13g2_pr/cap_cmim.sym} 3660 -120 0 0 {name=C2T3d model=cap_cmim w=8.68u l=8.68u m=1 spiceprefix=X}
C {lab_pin.sym} 3660 -150 0 0 {name=l131 lab=sum}
C {lab_pin.sym} 3660 -90 0 0 {name=l132 lab=c2p3}
C {sg13g2_pr/cap_cmim.sym} 3740 -120 0 0 {name=C2T3e model=cap_cmim w=8.68u l=8.68u m=1 spiceprefix=X}
C {lab_pin.sym} 3740 -150 0 0 {name=l133 lab=sum}
C {lab_pin.sym} 3740 -90 0 0 {name=l134 lab=c2p3}
C {sg13g2_pr/cap_cmim.sym} 3820 -120 0 0 {name=C2T3f model=cap_cmim w=8.68u l=8.68u m=1 spiceprefix=X}
C {lab_pin.sym} 3820 -150 0 0 {name=l135 lab=sum}
C {lab_pin.sym} 3820 -90 0 0 {name=l136 lab=c2p3}
C {sg13g2_pr/cap_cmim.sym} 3900 -120 0 0 {name=C2T3g model=cap_cmim w=8.68u l=8.68u m=1 spiceprefix=X}
C {lab_pin.sym} 3900 -150 0 0 {name=l137 lab=sum}
C {lab_pin.sym} 3900 -90 0 0 {name=l138 lab=c2p3}
C {sg13g2_pr/cap_cmim.sym} 3980 -120 0 0 {name=C2T3h model=cap_cmim w=8.68u l=8.68u m=1 spiceprefix=X}
C {lab_pin.sym} 3980 -150 0 0 {name=l139 lab=sum}
C {lab_pin.sym} 3980 -90 0 0 {name=l140 lab=c2p3}
C {sg13g2_pr/sg13_hv_nmos.sym} 4340 -120 0 0 {name=MSW3 l=0.6u w=4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4360 -150 0 1 {name=l143 lab=c2p3}
C {lab_pin.sym} 4360 -90 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 4320 -120 0 0 {name=l145 lab=t3}
C {lab_pin.sym} 4360 -120 0 1 {name=l146 lab=vss}
T {Ron x C 0.44 ns at ss_cold} 4440 -140 0 0 0.2 0.2 {}
T {----------------------------------------
Buffer
----------------------------------------} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 340 0 0 {name=MPS l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 310 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 60 370 0 1 {name=l148 lab=ps}
C {lab_pin.sym} 20 340 0 0 {name=l149 lab=ibias_f}
C {lab_pin.sym} 60 340 0 1 {name=l150 lab=vdd}
T {4 units of MPD, 40 uA} 140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 500 0 0 {name=MPF l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 470 0 1 {name=l151 lab=ps}
C {lab_pin.sym} 60 530 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l153 lab=sum}
C {lab_pin.sym} 60 500 0 1 {name=l154 lab=ps}
T {own n-well, Vsg sized
to cancel Vgs of MNF} 140 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 340 0 0 {name=MNF l=0.6u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 310 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 720 370 0 1 {name=l156 lab=out}
C {lab_pin.sym} 680 340 0 0 {name=l157 lab=ps}
C {lab_pin.sym} 720 340 0 1 {name=l158 lab=out}
T {isolated p-well, gm 3.4 mS
keeps the output near 300 Ohm} 800 320 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1100 360 0 0 {name=DISO model=isolbox l=17.5u w=17.5u spiceprefix=X}
C {lab_pin.sym} 1100 300 0 0 {name=l159 lab=out}
C {lab_pin.sym} 1100 360 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 1100 420 0 0 {name=l161 lab=vss}
T {p-well of MNF as drawn: ring 17.5 x 17.5 um outside
and 1.5 um wide, nBuLay 0.4 um inside its edge.
The model takes l and w as the ring's outer size.
n ring and nBuLay on vdd} 1140 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 500 0 0 {name=MNS l=2u w=64u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l162 lab=out}
C {lab_pin.sym} 720 530 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 680 500 0 0 {name=l164 lab=nbias_f}
C {lab_pin.sym} 720 500 0 1 {name=l165 lab=vss}
T {32 units of MND, 320 uA} 800 480 0 0 0.2 0.2 {}
T {----------------------------------------
Bias and power-down
----------------------------------------} 1400 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 340 0 0 {name=MPD l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 310 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 1460 370 0 1 {name=l167 lab=ibias}
C {lab_pin.sym} 1420 340 0 0 {name=l168 lab=ibias}
C {lab_pin.sym} 1460 340 0 1 {name=l169 lab=vdd}
T {diode for the 10 uA
sunk at ibias} 1540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 500 0 0 {name=MPN l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 470 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 1460 530 0 1 {name=l171 lab=nbias}
C {lab_pin.sym} 1420 500 0 0 {name=l172 lab=ibias}
C {lab_pin.sym} 1460 500 0 1 {name=l173 lab=vdd}
T {one unit, 10 uA into MND} 1540 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 340 0 0 {name=MND l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 310 0 1 {name=l174 lab=nbias}
C {lab_pin.sym} 2120 370 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2080 340 0 0 {name=l176 lab=nbias}
C {lab_pin.sym} 2120 340 0 1 {name=l177 lab=vss}
T {NMOS diode, unit of MNS} 2200 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 500 0 0 {name=pd_p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 2120 530 0 1 {name=l179 lab=ibias}
C {lab_pin.sym} 2080 500 0 0 {name=l180 lab=en}
C {lab_pin.sym} 2120 500 0 1 {name=l181 lab=vdd}
T {pulls ibias to vdd in sleep} 2200 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 660 0 0 {name=pd_n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l182 lab=nbias}
C {lab_pin.sym} 2120 690 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2080 660 0 0 {name=l184 lab=en_b}
C {lab_pin.sym} 2120 660 0 1 {name=l185 lab=vss}
T {pulls nbias to vss in sleep} 2200 640 0 0 0.2 0.2 {}
T {----------------------------------------
Bias filters
----------------------------------------} 2900 160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2940 340 0 0 {name=RNF1 w=1u l=32.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 310 0 0 {name=l201 lab=nbias}
C {lab_pin.sym} 2940 370 0 0 {name=l202 lab=nbias_r1}
C {sg13g2_pr/rppd.sym} 3100 340 0 0 {name=RNF2 w=1u l=32.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 310 0 0 {name=l203 lab=nbias_r1}
C {lab_pin.sym} 3100 370 0 0 {name=l204 lab=nbias_r2}
C {sg13g2_pr/rppd.sym} 3260 340 0 0 {name=RNF3 w=1u l=32.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3260 310 0 0 {name=l205 lab=nbias_r2}
C {lab_pin.sym} 3260 370 0 0 {name=l206 lab=nbias_r3}
C {sg13g2_pr/rppd.sym} 3420 340 0 0 {name=RNF4 w=1u l=32.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3420 310 0 0 {name=l207 lab=nbias_r3}
C {lab_pin.sym} 3420 370 0 0 {name=l208 lab=nbias_r4}
C {sg13g2_pr/rppd.sym} 3580 340 0 0 {name=RNF5 w=1u l=32.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3580 310 0 0 {name=l209 lab=nbias_r4}
C {lab_pin.sym} 3580 370 0 0 {name=l210 lab=nbias_r5}
C {sg13g2_pr/rppd.sym} 3740 340 0 0 {name=RNF6 w=1u l=32.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3740 310 0 0 {name=l211 lab=nbias_r5}
C {lab_pin.sym} 3740 370 0 0 {name=l212 lab=nbias_f}
C {sg13g2_pr/rppd.sym} 2940 660 0 0 {name=RPF1 w=1u l=32.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 630 0 0 {name=l213 lab=ibias}
C {lab_pin.sym} 2940 690 0 0 {name=l214 lab=ibias_r1}
C {sg13g2_pr/rppd.sym} 3100 660 0 0 {name=RPF2 w=1u l=32.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 630 0 0 {name=l215 lab=ibias_r1}
C {lab_pin.sym} 3100 690 0 0 {name=l216 lab=ibias_r2}
C {sg13g2_pr/rppd.sym} 3260 660 0 0 {name=RPF3 w=1u l=32.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3260 630 0 0 {name=l217 lab=ibias_r2}
C {lab_pin.sym} 3260 690 0 0 {name=l218 lab=ibias_r3}
C {sg13g2_pr/rppd.sym} 3420 660 0 0 {name=RPF4 w=1u l=32.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3420 630 0 0 {name=l219 lab=ibias_r3}
C {lab_pin.sym} 3420 690 0 0 {name=l220 lab=ibias_r4}
C {sg13g2_pr/rppd.sym} 3580 660 0 0 {name=RPF5 w=1u l=32.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3580 630 0 0 {name=l221 lab=ibias_r4}
C {lab_pin.sym} 3580 690 0 0 {name=l222 lab=ibias_r5}
C {sg13g2_pr/rppd.sym} 3740 660 0 0 {name=RPF6 w=1u l=32.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3740 630 0 0 {name=l223 lab=ibias_r5}
C {lab_pin.sym} 3740 690 0 0 {name=l224 lab=ibias_f}
T {50 kOhm in six segments, with CNF a pole near 3 MHz,
inside the 1 to 10 MHz band that holds half the bias noise} 2940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3940 340 0 0 {name=CNF model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 3940 310 0 0 {name=l225 lab=nbias_f}
C {lab_pin.sym} 3940 370 0 0 {name=l226 lab=vss}
T {0.6 pF, about the most the mirror charges
in time for a 1 us wake-up behind the
0.35 pF gate of MNS} 3980 320 0 0 0.2 0.2 {}
T {50 kOhm in six segments, with CPF a pole near 2 MHz} 2940 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3940 660 0 0 {name=CPF model=cap_cmim w=31.62u l=31.62u m=1 spiceprefix=X}
C {lab_pin.sym} 3940 630 0 0 {name=l227 lab=ibias_f}
C {lab_pin.sym} 3940 690 0 0 {name=l228 lab=vdd}
T {1.5 pF slows the MPS gate to match MNS, so the
follower's two currents rise together at wake-up.
Bottom plate on vdd holds the gate to vdd in a droop} 3980 640 0 0 0.2 0.2 {}
T {MPD, MND, MPN and the power-down switches stay on the
unfiltered side. The filtered gates draw no DC current, so the
switches pull them off through the resistors in about 0.1 us.} 2940 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -330 0 0 {name=MTH0 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -360 0 1 {name=l400 lab=c1p0}
C {lab_pin.sym} 780 -300 0 1 {name=l401 lab=mid}
C {lab_pin.sym} 740 -330 0 1 {name=l402 lab=t0_b}
C {lab_pin.sym} 780 -330 0 1 {name=l403 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 20 0 0 {name=MSH0 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -10 0 1 {name=l404 lab=c2p0}
C {lab_pin.sym} 780 50 0 1 {name=l405 lab=sum}
C {lab_pin.sym} 740 20 0 1 {name=l406 lab=t0_b}
C {lab_pin.sym} 780 20 0 1 {name=l407 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 -330 0 0 {name=MTH1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -360 0 1 {name=l408 lab=c1p1}
C {lab_pin.sym} 1760 -300 0 1 {name=l409 lab=mid}
C {lab_pin.sym} 1720 -330 0 1 {name=l410 lab=t1_b}
C {lab_pin.sym} 1760 -330 0 1 {name=l411 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 20 0 0 {name=MSH1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -10 0 1 {name=l412 lab=c2p1}
C {lab_pin.sym} 1760 50 0 1 {name=l413 lab=sum}
C {lab_pin.sym} 1720 20 0 1 {name=l414 lab=t1_b}
C {lab_pin.sym} 1760 20 0 1 {name=l415 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 -330 0 0 {name=MTH2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -360 0 1 {name=l416 lab=c1p2}
C {lab_pin.sym} 2900 -300 0 1 {name=l417 lab=mid}
C {lab_pin.sym} 2860 -330 0 1 {name=l418 lab=t2_b}
C {lab_pin.sym} 2900 -330 0 1 {name=l419 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 20 0 0 {name=MSH2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -10 0 1 {name=l420 lab=c2p2}
C {lab_pin.sym} 2900 50 0 1 {name=l421 lab=sum}
C {lab_pin.sym} 2860 20 0 1 {name=l422 lab=t2_b}
C {lab_pin.sym} 2900 20 0 1 {name=l423 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4340 -330 0 0 {name=MTH3 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4360 -360 0 1 {name=l424 lab=c1p3}
C {lab_pin.sym} 4360 -300 0 1 {name=l425 lab=mid}
C {lab_pin.sym} 4320 -330 0 1 {name=l426 lab=t3_b}
C {lab_pin.sym} 4360 -330 0 1 {name=l427 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4340 20 0 0 {name=MSH3 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4360 -10 0 1 {name=l428 lab=c2p3}
C {lab_pin.sym} 4360 50 0 1 {name=l429 lab=sum}
C {lab_pin.sym} 4320 20 0 1 {name=l430 lab=t3_b}
C {lab_pin.sym} 4360 20 0 1 {name=l431 lab=vss}
T {holds the pad at mid while the bit is off, so that no plate floats} 860 -350 0 0 0.2 0.2 {}
T {holds the pad at sum while the bit is off, so that no plate floats} 860 0 0 0 0.2 0.2 {}
