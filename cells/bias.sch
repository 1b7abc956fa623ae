v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
bias.sch   reference mirror, VREF source and power-down
------------------------------------------------} -400 -1300 0 0 0.4 0.4 {}
T {Operating point at tt (3.3 V, 27 C, iref = 10 uA)

node        voltage
pref        2.28 V
iref        2.25 V
ncas        1.99 V
nref        0.88 V
vref_raw    1.60 V
ib_*        2.41 V  (10u/1u PMOS diode load)

branch      current
mp_ref      10.0 uA
mp_nref     10.0 uA
mp_vref     40.1 uA
ib_*        10.0 uA each, sunk
bias total  60 uA from vdd

sleep (en low): pref, ib_* at vdd, nref, ncas, vref_raw at vss, iref open} 1700 -1300 0 0 0.25 0.25 {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 -960 0 0 {name=p2 lab=en}
C {ipin.sym} -400 -920 0 0 {name=p3 lab=en_b}
C {opin.sym} -400 -880 0 0 {name=p4 lab=vref_raw}
C {opin.sym} -400 -840 0 0 {name=p5 lab=ib_int1}
C {opin.sym} -400 -800 0 0 {name=p6 lab=ib_int2}
C {opin.sym} -400 -760 0 0 {name=p7 lab=ib_ota}
C {opin.sym} -400 -720 0 0 {name=p8 lab=ib_vref}
C {iopin.sym} -400 -680 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -640 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -900 0 0 {name=mp_ref l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -900 0 0 {name=l2 lab=pref}
C {lab_pin.sym} 20 -870 0 0 {name=l3 lab=pref}
C {lab_pin.sym} 20 -900 0 0 {name=l4 lab=vdd}
T {iref diode, 2 units of 5 uA} 45 -960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -900 0 0 {name=pd_iref l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -930 0 0 {name=l5 lab=pref}
C {lab_pin.sym} 240 -900 0 0 {name=l6 lab=en_b}
C {lab_pin.sym} 280 -870 0 0 {name=l7 lab=iref}
C {lab_pin.sym} 280 -900 0 0 {name=l8 lab=vdd}
T {opens the iref pin in sleep, 30 mV drop} 305 -960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -900 0 0 {name=pd_pref l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -930 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 500 -900 0 0 {name=l10 lab=en}
C {lab_pin.sym} 540 -870 0 0 {name=l11 lab=pref}
C {lab_pin.sym} 540 -900 0 0 {name=l12 lab=vdd}
T {PMOS gate line to vdd} 565 -960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -900 0 0 {name=mp_nref l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -930 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 760 -900 0 0 {name=l14 lab=pref}
C {lab_pin.sym} 800 -870 0 0 {name=l15 lab=ncas}
C {lab_pin.sym} 800 -900 0 0 {name=l16 lab=vdd}
T {10 uA into the NMOS diodes} 825 -960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -900 0 0 {name=mp_vref l=2u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -930 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 -900 0 0 {name=l18 lab=pref}
C {lab_pin.sym} 1060 -870 0 0 {name=l19 lab=vref_raw}
C {lab_pin.sym} 1060 -900 0 0 {name=l20 lab=vdd}
T {40 uA into the rppd string} 1085 -960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -900 0 0 {name=mn_ref l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -930 0 0 {name=l21 lab=nref}
C {lab_pin.sym} 1280 -900 0 0 {name=l22 lab=nref}
C {lab_pin.sym} 1320 -870 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 -900 0 0 {name=l24 lab=vss}
T {NMOS diode, 2 units} 1345 -960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -680 0 0 {name=mn_ref_cascode l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -710 0 0 {name=l25 lab=ncas}
C {lab_pin.sym} -20 -680 0 0 {name=l26 lab=ncas}
C {lab_pin.sym} 20 -650 0 0 {name=l27 lab=nref}
C {lab_pin.sym} 20 -680 0 0 {name=l28 lab=vss}
T {cascode bias diode} 45 -740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -680 0 0 {name=pd_nref l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -710 0 0 {name=l29 lab=nref}
C {lab_pin.sym} 240 -680 0 0 {name=l30 lab=en_b}
C {lab_pin.sym} 280 -650 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 280 -680 0 0 {name=l32 lab=vss}
T {NMOS gate line to vss} 305 -740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -680 0 0 {name=pd_ncas l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -710 0 0 {name=l33 lab=ncas}
C {lab_pin.sym} 500 -680 0 0 {name=l34 lab=en_b}
C {lab_pin.sym} 540 -650 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 540 -680 0 0 {name=l36 lab=vss}
T {cascode gate line to vss} 565 -740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -680 0 0 {name=mn_int1 l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -710 0 0 {name=l37 lab=tap_int1}
C {lab_pin.sym} 760 -680 0 0 {name=l38 lab=nref}
C {lab_pin.sym} 800 -650 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 800 -680 0 0 {name=l40 lab=vss}
T {10 uA sink} 825 -740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -680 0 0 {name=mn_int1_cascode l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -710 0 0 {name=l41 lab=ib_int1}
C {lab_pin.sym} 1020 -680 0 0 {name=l42 lab=ncas}
C {lab_pin.sym} 1060 -650 0 0 {name=l43 lab=tap_int1}
C {lab_pin.sym} 1060 -680 0 0 {name=l44 lab=vss}
T {cascode, holds the sink at the diode Vds} 1085 -740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -680 0 0 {name=mn_int2 l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -710 0 0 {name=l45 lab=tap_int2}
C {lab_pin.sym} 1280 -680 0 0 {name=l46 lab=nref}
C {lab_pin.sym} 1320 -650 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1320 -680 0 0 {name=l48 lab=vss}
T {10 uA sink} 1345 -740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -460 0 0 {name=mn_int2_cascode l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -490 0 0 {name=l49 lab=ib_int2}
C {lab_pin.sym} -20 -460 0 0 {name=l50 lab=ncas}
C {lab_pin.sym} 20 -430 0 0 {name=l51 lab=tap_int2}
C {lab_pin.sym} 20 -460 0 0 {name=l52 lab=vss}
T {cascode, holds the sink at the diode Vds} 45 -520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -460 0 0 {name=mn_ota l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -490 0 0 {name=l53 lab=tap_ota}
C {lab_pin.sym} 240 -460 0 0 {name=l54 lab=nref}
C {lab_pin.sym} 280 -430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 280 -460 0 0 {name=l56 lab=vss}
T {10 uA sink} 305 -520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -460 0 0 {name=mn_ota_cascode l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -490 0 0 {name=l57 lab=ib_ota}
C {lab_pin.sym} 500 -460 0 0 {name=l58 lab=ncas}
C {lab_pin.sym} 540 -430 0 0 {name=l59 lab=tap_ota}
C {lab_pin.sym} 540 -460 0 0 {name=l60 lab=vss}
T {cascode, holds the sink at the diode Vds} 565 -520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -460 0 0 {name=mn_vref l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -490 0 0 {name=l61 lab=tap_vref}
C {lab_pin.sym} 760 -460 0 0 {name=l62 lab=nref}
C {lab_pin.sym} 800 -430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 800 -460 0 0 {name=l64 lab=vss}
T {10 uA sink} 825 -520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -460 0 0 {name=mn_vref_cascode l=4u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -490 0 0 {name=l65 lab=ib_vref}
C {lab_pin.sym} 1020 -460 0 0 {name=l66 lab=ncas}
C {lab_pin.sym} 1060 -430 0 0 {name=l67 lab=tap_vref}
C {lab_pin.sym} 1060 -460 0 0 {name=l68 lab=vss}
T {cascode, holds the sink at the diode Vds} 1085 -520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -460 0 0 {name=pd_int1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -490 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1280 -460 0 0 {name=l70 lab=en}
C {lab_pin.sym} 1320 -430 0 0 {name=l71 lab=ib_int1}
C {lab_pin.sym} 1320 -460 0 0 {name=l72 lab=vdd}
T {holds the load diode off} 1345 -520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=pd_int2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 -240 0 0 {name=l74 lab=en}
C {lab_pin.sym} 20 -210 0 0 {name=l75 lab=ib_int2}
C {lab_pin.sym} 20 -240 0 0 {name=l76 lab=vdd}
T {holds the load diode off} 45 -300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -240 0 0 {name=pd_ota l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -270 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 240 -240 0 0 {name=l78 lab=en}
C {lab_pin.sym} 280 -210 0 0 {name=l79 lab=ib_ota}
C {lab_pin.sym} 280 -240 0 0 {name=l80 lab=vdd}
T {holds the load diode off} 305 -300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -240 0 0 {name=pd_vref l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -270 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 500 -240 0 0 {name=l82 lab=en}
C {lab_pin.sym} 540 -210 0 0 {name=l83 lab=ib_vref}
C {lab_pin.sym} 540 -240 0 0 {name=l84 lab=vdd}
T {holds the load diode off} 565 -300 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 780 -240 0 0 {name=r_ref1 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -270 0 0 {name=l85 lab=vref_raw}
C {lab_pin.sym} 780 -210 0 0 {name=l86 lab=rs1}
T {matched 5 kOhm unit} 825 -300 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 -240 0 0 {name=r_ref2 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -270 0 0 {name=l87 lab=rs1}
C {lab_pin.sym} 1040 -210 0 0 {name=l88 lab=rs2}
T {matched 5 kOhm unit} 1085 -300 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1300 -240 0 0 {name=r_ref3 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -270 0 0 {name=l89 lab=rs2}
C {lab_pin.sym} 1300 -210 0 0 {name=l90 lab=rs3}
T {matched 5 kOhm unit} 1345 -300 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 -20 0 0 {name=r_ref4 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -50 0 0 {name=l91 lab=rs3}
C {lab_pin.sym} 0 10 0 0 {name=l92 lab=rs4}
T {matched 5 kOhm unit} 45 -80 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 260 -20 0 0 {name=r_ref5 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -50 0 0 {name=l93 lab=rs4}
C {lab_pin.sym} 260 10 0 0 {name=l94 lab=rs5}
T {matched 5 kOhm unit} 305 -80 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 520 -20 0 0 {name=r_ref6 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -50 0 0 {name=l95 lab=rs5}
C {lab_pin.sym} 520 10 0 0 {name=l96 lab=rs6}
T {matched 5 kOhm unit} 565 -80 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 780 -20 0 0 {name=r_ref7 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -50 0 0 {name=l97 lab=rs6}
C {lab_pin.sym} 780 10 0 0 {name=l98 lab=rs7}
T {matched 5 kOhm unit} 825 -80 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 -20 0 0 {name=r_ref8 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -50 0 0 {name=l99 lab=rs7}
C {lab_pin.sym} 1040 10 0 0 {name=l100 lab=vss}
T {matched 5 kOhm unit} 1085 -80 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -20 0 0 {name=c_ref model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -50 0 0 {name=l101 lab=vref_raw}
C {lab_pin.sym} 1300 10 0 0 {name=l102 lab=vss}
T {0.25 pF, vref_raw pole near 7 MHz} 1345 -80 0 0 0.18 0.18 {}
