v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -760 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -720 0 0 {name=p3 lab=fb}
C {opin.sym} -400 -680 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -640 0 0 {name=p5 lab=vref}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 -560 0 0 {name=p7 lab=en}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=en_b}
C {iopin.sym} -400 -480 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p10 lab=vss}
T {Operating point at tt, vdd 3.3 V, 27 C, vref 1.6 V, 10 uA sunk from ibias
out 1.600 V   fb 1.600 V   hz 0.884 V   y 0.893 V
xl, xr 2.490 V   gl, gr 1.340 V   dl 0.822 V   sl, sr 0.346 V
tail 0.733 V   ibias 2.300 V   pbias_out 2.513 V   nbias 0.808 V   vcn 1.224 V
Mtail 100 uA   Minp, Minn 50 uA   Mtopl, Mtopr 120 uA   cascodes 70 uA
boosters 10.6 uA each   Mi1 346 uA   Mfol 65 uA   Mnout 281 uA
bias branches 10 uA each   vdd current 648 uA} -400 -1250 0 0 0.30 0.30 {}
T {Bias and power-down} 0 -610 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -490 0 0 {name=Mref l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -520 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -490 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -460 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 -490 0 0 {name=l4 lab=vdd}
T {diode of the 10 uA input} 60 -440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -490 0 0 {name=Mpnb l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -520 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 400 -490 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 440 -460 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 440 -490 0 0 {name=l8 lab=vdd}
T {10 uA to the NMOS bias} 480 -440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -490 0 0 {name=Mnb l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -520 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 820 -490 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 860 -460 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 -490 0 0 {name=l12 lab=vss}
T {NMOS mirror diode} 900 -440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -490 0 0 {name=Mpcn l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -520 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1240 -490 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1280 -460 0 0 {name=l15 lab=vcn}
C {lab_pin.sym} 1280 -490 0 0 {name=l16 lab=vdd}
T {10 uA to the cascode bias} 1320 -440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -490 0 0 {name=Mncn l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -520 0 0 {name=l17 lab=vcn}
C {lab_pin.sym} 1660 -490 0 0 {name=l18 lab=vcn}
C {lab_pin.sym} 1700 -460 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1700 -490 0 0 {name=l20 lab=vss}
T {W/L 0.5 sets 0.37 V across the sinks} 1740 -440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -490 0 0 {name=Mnpo l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -520 0 0 {name=l21 lab=pbias_out}
C {lab_pin.sym} 2080 -490 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 2120 -460 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2120 -490 0 0 {name=l24 lab=vss}
T {10 uA to the output source diode} 2160 -440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 -490 0 0 {name=Mrefo l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -520 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2500 -490 0 0 {name=l26 lab=pbias_out}
C {lab_pin.sym} 2540 -460 0 0 {name=l27 lab=pbias_out}
C {lab_pin.sym} 2540 -490 0 0 {name=l28 lab=vdd}
T {low Vov diode, out to vdd - 0.25 V} 2580 -440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 -490 0 0 {name=pd_pbias_out l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 -520 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2920 -490 0 0 {name=l30 lab=en}
C {lab_pin.sym} 2960 -460 0 0 {name=l31 lab=pbias_out}
C {lab_pin.sym} 2960 -490 0 0 {name=l32 lab=vdd}
T {pulls the output source gate to vdd} 3000 -440 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -190 0 0 {name=pd_pbias l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -220 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 -190 0 0 {name=l34 lab=en}
C {lab_pin.sym} 20 -160 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} 20 -190 0 0 {name=l36 lab=vdd}
T {pulls PMOS gates to vdd} 60 -140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -190 0 0 {name=pd_nbias l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -220 0 0 {name=l37 lab=nbias}
C {lab_pin.sym} 400 -190 0 0 {name=l38 lab=en_b}
C {lab_pin.sym} 440 -160 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 440 -190 0 0 {name=l40 lab=vss}
T {pulls NMOS gates to vss} 480 -140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -190 0 0 {name=pd_vcn l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -220 0 0 {name=l41 lab=vcn}
C {lab_pin.sym} 820 -190 0 0 {name=l42 lab=en_b}
C {lab_pin.sym} 860 -160 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 860 -190 0 0 {name=l44 lab=vss}
T {turns the NMOS cascodes off} 900 -140 0 0 0.18 0.18 {}
T {Folded cascode} 0 290 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 410 0 0 {name=Mtail l=1u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 380 0 0 {name=l45 lab=tail}
C {lab_pin.sym} -20 410 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 20 440 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 410 0 0 {name=l48 lab=vss}
T {100 uA tail} 60 460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 410 0 0 {name=Minp1 l=1u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 380 0 0 {name=l49 lab=xl}
C {lab_pin.sym} 400 410 0 0 {name=l50 lab=inp}
C {lab_pin.sym} 440 440 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 440 410 0 0 {name=l52 lab=vss}
T {gm and offset, unit 1 of 2 in a common centroid} 480 460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 410 0 0 {name=Minn1 l=1u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 380 0 0 {name=l53 lab=xr}
C {lab_pin.sym} 820 410 0 0 {name=l54 lab=inn}
C {lab_pin.sym} 860 440 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 860 410 0 0 {name=l56 lab=vss}
T {gm and offset, unit 1 of 2 in a common centroid} 900 460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 410 0 0 {name=Mtopl l=1u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 380 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1240 410 0 0 {name=l58 lab=ibias}
C {lab_pin.sym} 1280 440 0 0 {name=l59 lab=xl}
C {lab_pin.sym} 1280 410 0 0 {name=l60 lab=vdd}
T {120 uA: 20 uA above the tail at full imbalance} 1320 460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 410 0 0 {name=Mtopr l=1u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 380 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1660 410 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 1700 440 0 0 {name=l63 lab=xr}
C {lab_pin.sym} 1700 410 0 0 {name=l64 lab=vdd}
T {120 uA: 20 uA above the tail at full imbalance} 1740 460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 410 0 0 {name=Mcasl l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 380 0 0 {name=l65 lab=xl}
C {lab_pin.sym} 2080 410 0 0 {name=l66 lab=gl}
C {lab_pin.sym} 2120 440 0 0 {name=l67 lab=dl}
C {lab_pin.sym} 2120 410 0 0 {name=l68 lab=vdd}
T {low Vsg, fast X pole} 2160 460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 410 0 0 {name=Mcasr l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 380 0 0 {name=l69 lab=xr}
C {lab_pin.sym} 2500 410 0 0 {name=l70 lab=gr}
C {lab_pin.sym} 2540 440 0 0 {name=l71 lab=hz}
C {lab_pin.sym} 2540 410 0 0 {name=l72 lab=vdd}
T {low Vsg, fast X pole} 2580 460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 410 0 0 {name=Mncl l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 380 0 0 {name=l73 lab=dl}
C {lab_pin.sym} 2920 410 0 0 {name=l74 lab=vcn}
C {lab_pin.sym} 2960 440 0 0 {name=l75 lab=sl}
C {lab_pin.sym} 2960 410 0 0 {name=l76 lab=vss}
T {low Vdsat cascode} 3000 460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 710 0 0 {name=Mncr l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 680 0 0 {name=l77 lab=hz}
C {lab_pin.sym} -20 710 0 0 {name=l78 lab=vcn}
C {lab_pin.sym} 20 740 0 0 {name=l79 lab=sr}
C {lab_pin.sym} 20 710 0 0 {name=l80 lab=vss}
T {low Vdsat cascode} 60 760 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 710 0 0 {name=Mnbl l=2u w=56u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 680 0 0 {name=l81 lab=sl}
C {lab_pin.sym} 400 710 0 0 {name=l82 lab=dl}
C {lab_pin.sym} 440 740 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 440 710 0 0 {name=l84 lab=vss}
T {long L for ro and matching} 480 760 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 710 0 0 {name=Mnbr l=2u w=56u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 680 0 0 {name=l85 lab=sr}
C {lab_pin.sym} 820 710 0 0 {name=l86 lab=dl}
C {lab_pin.sym} 860 740 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 860 710 0 0 {name=l88 lab=vss}
T {long L for ro and matching} 900 760 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 710 0 0 {name=Chz model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 680 0 0 {name=l89 lab=hz}
C {lab_pin.sym} 1260 740 0 0 {name=l90 lab=vss}
T {sets the loop bandwidth} 1320 760 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 710 0 0 {name=pd_hz l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 680 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1660 710 0 0 {name=l92 lab=en}
C {lab_pin.sym} 1700 740 0 0 {name=l93 lab=hz}
C {lab_pin.sym} 1700 710 0 0 {name=l94 lab=vdd}
T {turns the follower off} 1740 760 0 0 0.18 0.18 {}
T {Gain boosters} 0 1190 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1310 0 0 {name=Mbstl l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1280 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} -20 1310 0 0 {name=l96 lab=xl}
C {lab_pin.sym} 20 1340 0 0 {name=l97 lab=gl}
C {lab_pin.sym} 20 1310 0 0 {name=l98 lab=vdd}
T {sets X at vdd - Vsg} 60 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1310 0 0 {name=Mbstr l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1280 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 400 1310 0 0 {name=l100 lab=xr}
C {lab_pin.sym} 440 1340 0 0 {name=l101 lab=gr}
C {lab_pin.sym} 440 1310 0 0 {name=l102 lab=vdd}
T {sets X at vdd - Vsg} 480 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1310 0 0 {name=Mbsnl l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1280 0 0 {name=l103 lab=gl}
C {lab_pin.sym} 820 1310 0 0 {name=l104 lab=nbias}
C {lab_pin.sym} 860 1340 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 860 1310 0 0 {name=l106 lab=vss}
T {10 uA booster load} 900 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1310 0 0 {name=Mbsnr l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1280 0 0 {name=l107 lab=gr}
C {lab_pin.sym} 1240 1310 0 0 {name=l108 lab=nbias}
C {lab_pin.sym} 1280 1340 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1280 1310 0 0 {name=l110 lab=vss}
T {10 uA booster load} 1320 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1310 0 0 {name=Cgl model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1280 0 0 {name=l111 lab=gl}
C {lab_pin.sym} 1680 1340 0 0 {name=l112 lab=vdd}
T {booster dominant pole} 1740 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1310 0 0 {name=Cgr model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1280 0 0 {name=l113 lab=gr}
C {lab_pin.sym} 2100 1340 0 0 {name=l114 lab=vdd}
T {booster dominant pole} 2160 1360 0 0 0.18 0.18 {}
T {Compound follower} 0 2090 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2210 0 0 {name=Mi1 l=0.5u w=290u ng=29 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2180 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} -20 2210 0 0 {name=l116 lab=pbias_out}
C {lab_pin.sym} 20 2240 0 0 {name=l117 lab=out}
C {lab_pin.sym} 20 2210 0 0 {name=l118 lab=vdd}
T {340 uA follower source} 60 2260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2210 0 0 {name=Mfol l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2180 0 0 {name=l119 lab=out}
C {lab_pin.sym} 400 2210 0 0 {name=l120 lab=hz}
C {lab_pin.sym} 440 2240 0 0 {name=l121 lab=y}
C {lab_pin.sym} 440 2210 0 0 {name=l122 lab=out}
T {own well, no body effect} 480 2260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2210 0 0 {name=Mny l=0.6u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2180 0 0 {name=l123 lab=y}
C {lab_pin.sym} 820 2210 0 0 {name=l124 lab=y}
C {lab_pin.sym} 860 2240 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 860 2210 0 0 {name=l126 lab=vss}
T {fast Y node} 900 2260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2210 0 0 {name=Mnout l=0.6u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2180 0 0 {name=l127 lab=out}
C {lab_pin.sym} 1240 2210 0 0 {name=l128 lab=y}
C {lab_pin.sym} 1280 2240 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1280 2210 0 0 {name=l130 lab=vss}
T {4x local feedback gain} 1320 2260 0 0 0.18 0.18 {}
T {Feedback network, 18 + 2 matched units, gain 10} 0 2990 0 0 0.40 0.40 {}
C {sg13g2_pr/rppd.sym} 0 3110 0 0 {name=Rf1 w=2e-6 l=7.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3080 0 0 {name=l131 lab=out}
C {lab_pin.sym} 0 3140 0 0 {name=l132 lab=rf1}
T {1 kOhm unit} 60 3160 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 3110 0 0 {name=Rf2 w=2e-6 l=7.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 3080 0 0 {name=l133 lab=rf1}
C {lab_pin.sym} 420 3140 0 0 {name=l134 lab=rf2}
C {sg13g2_pr/rppd.sym} 840 3110 0 0 {name=Rf3 w=2e-6 l=7.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3080 0 0 {name=l135 lab=rf2}
C {lab_pin.sym} 840 3140 0 0 {name=l136 lab=rf3}
C {sg13g2_pr/rppd.sym} 1260 3110 0 0 {name=Rf4 w=2e-6 l=7.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 3080 0 0 {name=l137 lab=rf3}
C {lab_pin.sym} 1260 3140 0 0 {name=l138 lab=rf4}
C {sg13g2_pr/rppd.sym} 1680 3110 0 0 {name=Rf5 w=2e-6 l=7.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3080 0 0 {name=l139 lab=rf4}
C {lab_pin.sym} 1680 3140 0 0 {name=l140 lab=rf5}
C {sg13g2_pr/rppd.sym} 2100 3110 0 0 {name=Rf6 w=2e-6 l=7.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3080 0 0 {name=l141 lab=rf5}
C {lab_pin.sym} 2100 3140 0 0 {name=l142 lab=rf6}
C {sg13g2_pr/rppd.sym} 2520 3110 0 0 {name=Rf7 w=2e-6 l=7.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 3080 0 0 {name=l143 lab=rf6}
C {lab_pin.sym} 2520 3140 0 0 {name=l144 lab=rf7}
C {sg13g2_pr/rppd.sym} 2940 3110 0 0 {name=Rf8 w=2e-6 l=7.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 3080 0 0 {name=l145 lab=rf7}
C {lab_pin.sym} 2940 3140 0 0 {name=l146 lab=rf8}
C {sg13g2_pr/rppd.sym} 0 3410 0 0 {name=Rf9 w=2e-6 l=7.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3380 0 0 {name=l147 lab=rf8}
C {lab_pin.sym} 0 3440 0 0 {name=l148 lab=rf9}
C {sg13g2_pr/rppd.sym} 420 3410 0 0 {name=Rf10 w=2e-6 l=7.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 3380 0 0 {name=l149 lab=rf9}
C {lab_pin.sym} 420 3440 0 0 {name=l150 lab=rf10}
C {sg13g2_pr/rppd.sym} 840 3410 0 0 {name=Rf11 w=2e-6 l=7.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3380 0 0 {name=l151 lab=rf10}
C {lab_pin.sym} 840 3440 0 0 {name=l152 lab=rf11}
C {sg13g2_pr/rppd.sym} 1260 3410 0 0 {name=Rf12 w=2e-6 l=7.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 3380 0 0 {name=l153 lab=rf11}
C {lab_pin.sym} 1260 3440 0 0 {name=l154 lab=rf12}
C {sg13g2_pr/rppd.sym} 1680 3410 0 0 {name=Rf13 w=2e-6 l=7.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3380 0 0 {name=l155 lab=rf12}
C {lab_pin.sym} 1680 3440 0 0 {name=l156 lab=rf13}
C {sg13g2_pr/rppd.sym} 2100 3410 0 0 {name=Rf14 w=2e-6 l=7.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3380 0 0 {name=l157 lab=rf13}
C {lab_pin.sym} 2100 3440 0 0 {name=l158 lab=rf14}
C {sg13g2_pr/rppd.sym} 2520 3410 0 0 {name=Rf15 w=2e-6 l=7.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 3380 0 0 {name=l159 lab=rf14}
C {lab_pin.sym} 2520 3440 0 0 {name=l160 lab=rf15}
C {sg13g2_pr/rppd.sym} 2940 3410 0 0 {name=Rf16 w=2e-6 l=7.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 3380 0 0 {name=l161 lab=rf15}
C {lab_pin.sym} 2940 3440 0 0 {name=l162 lab=rf16}
C {sg13g2_pr/rppd.sym} 0 3710 0 0 {name=Rf17 w=2e-6 l=7.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3680 0 0 {name=l163 lab=rf16}
C {lab_pin.sym} 0 3740 0 0 {name=l164 lab=rf17}
C {sg13g2_pr/rppd.sym} 420 3710 0 0 {name=Rf18 w=2e-6 l=7.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 3680 0 0 {name=l165 lab=rf17}
C {lab_pin.sym} 420 3740 0 0 {name=l166 lab=fb}
C {sg13g2_pr/rppd.sym} 1680 3710 0 0 {name=Rg1 w=2e-6 l=7.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3680 0 0 {name=l171 lab=fb}
C {lab_pin.sym} 1680 3740 0 0 {name=l172 lab=rg1}
T {1 kOhm unit} 1740 3760 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2100 3710 0 0 {name=Rg2 w=2e-6 l=7.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3680 0 0 {name=l173 lab=rg1}
C {lab_pin.sym} 2100 3740 0 0 {name=l174 lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 710 0 0 {name=Minp2 l=1u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 680 0 0 {name=l185 lab=xl}
C {lab_pin.sym} 2080 710 0 0 {name=l186 lab=inp}
C {lab_pin.sym} 2120 740 0 0 {name=l187 lab=tail}
C {lab_pin.sym} 2120 710 0 0 {name=l188 lab=vss}
T {gm and offset, unit 2 of 2 in a common centroid} 2160 760 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 710 0 0 {name=Minn2 l=1u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 680 0 0 {name=l189 lab=xr}
C {lab_pin.sym} 2500 710 0 0 {name=l190 lab=inn}
C {lab_pin.sym} 2540 740 0 0 {name=l191 lab=tail}
C {lab_pin.sym} 2540 710 0 0 {name=l192 lab=vss}
T {gm and offset, unit 2 of 2 in a common centroid} 2580 760 0 0 0.18 0.18 {}
