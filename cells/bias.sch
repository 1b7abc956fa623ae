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

node         voltage
pref         2.28 V
iref         2.25 V
ncas         1.99 V
nref         0.88 V
vref_string  1.758 V  (16/30 of vdd)
vref_raw     1.758 V  (no DC current in r_filt)
ib_*         2.41 V   (10u/1u PMOS diode load)
delay        3.3 V
bypass       0 V
bypass_b     3.3 V

branch       current
mp_ref       10.0 uA
mp_nref      10.0 uA
divider      22.0 uA
ib_*         10.0 uA each, sunk
bias total   42 uA from vdd

wake: sw_bypass_* short r_filt from en rising until about 0.72 us later
sleep (en low): pref, ib_* at vdd, nref, ncas, vref_string, vref_raw,
delay at vss, bypass closed, iref open} 1700 -1300 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -900 0 0 {name=pd_divider l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -930 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 -900 0 0 {name=l18 lab=en_b}
C {lab_pin.sym} 1060 -870 0 0 {name=l19 lab=div_top}
C {lab_pin.sym} 1060 -900 0 0 {name=l20 lab=vdd}
T {opens the divider in sleep, 0.3 kOhm against 150 kOhm} 1085 -960 0 0 0.18 0.18 {}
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
C {lab_pin.sym} 780 -270 0 0 {name=l85 lab=vref_string}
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
C {lab_pin.sym} 1040 10 0 0 {name=l100 lab=rs8}
T {matched 5 kOhm unit} 1085 -80 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -20 0 0 {name=c_ref model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -50 0 0 {name=l101 lab=vref_string}
C {lab_pin.sym} 1300 10 0 0 {name=l102 lab=vss}
T {0.25 pF, holds the string against the bypass edge} 1345 -80 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=c_filt model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l111 lab=vref_raw}
C {lab_pin.sym} 1040 230 0 0 {name=l112 lab=vss}
T {1.2 pF, filter corner near 130 kHz} 1085 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=sw_bypass_n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l113 lab=vref_raw}
C {lab_pin.sym} 1280 200 0 0 {name=l114 lab=bypass}
C {lab_pin.sym} 1320 230 0 0 {name=l115 lab=vref_string}
C {lab_pin.sym} 1320 200 0 0 {name=l116 lab=vss}
T {bypass, narrow so its charge cancels sw_bypass_p} 1345 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 420 0 0 {name=sw_bypass_p l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l117 lab=vref_string}
C {lab_pin.sym} -20 420 0 0 {name=l118 lab=bypass_b}
C {lab_pin.sym} 20 450 0 0 {name=l119 lab=vref_raw}
C {lab_pin.sym} 20 420 0 0 {name=l120 lab=vdd}
T {bypass, twice the NMOS width to balance injection} 45 360 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 520 420 0 0 {name=c_delay model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 520 390 0 0 {name=l123 lab=delay}
C {lab_pin.sym} 520 450 0 0 {name=l124 lab=vss}
T {3.0 pF of the one-shot delay} 565 360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 420 0 0 {name=pd_delay l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 390 0 0 {name=l125 lab=delay}
C {lab_pin.sym} 760 420 0 0 {name=l126 lab=en_b}
C {lab_pin.sym} 800 450 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 800 420 0 0 {name=l128 lab=vss}
T {empties c_delay in sleep, resets the one-shot} 825 360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 420 0 0 {name=mp_bypass l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 390 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1020 420 0 0 {name=l130 lab=delay}
C {lab_pin.sym} 1060 450 0 0 {name=l131 lab=bypass}
C {lab_pin.sym} 1060 420 0 0 {name=l132 lab=vdd}
T {long L, limits shoot-through on the delay ramp} 1085 360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 420 0 0 {name=mn_bypass l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 390 0 0 {name=l133 lab=bypass}
C {lab_pin.sym} 1280 420 0 0 {name=l134 lab=delay}
C {lab_pin.sym} 1320 450 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1320 420 0 0 {name=l136 lab=vss}
T {long L, limits shoot-through on the delay ramp} 1345 360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=mp_bypass_b l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l138 lab=bypass}
C {lab_pin.sym} 20 670 0 0 {name=l139 lab=bypass_b}
C {lab_pin.sym} 20 640 0 0 {name=l140 lab=vdd}
T {drives the sw_bypass_p gate} 45 580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 640 0 0 {name=mn_bypass_b l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 610 0 0 {name=l141 lab=bypass_b}
C {lab_pin.sym} 240 640 0 0 {name=l142 lab=bypass}
C {lab_pin.sym} 280 670 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 280 640 0 0 {name=l144 lab=vss}
T {drives the sw_bypass_p gate} 305 580 0 0 0.18 0.18 {}
T {VREF divider, 16 of 30 matched units from vdd} 0 760 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=r_ref9 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l301 lab=rs8}
C {lab_pin.sym} 0 930 0 0 {name=l302 lab=rs9}
T {matched 5 kOhm unit} 45 840 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 260 900 0 0 {name=r_ref10 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 870 0 0 {name=l303 lab=rs9}
C {lab_pin.sym} 260 930 0 0 {name=l304 lab=rs10}
T {matched 5 kOhm unit} 305 840 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 520 900 0 0 {name=r_ref11 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 870 0 0 {name=l305 lab=rs10}
C {lab_pin.sym} 520 930 0 0 {name=l306 lab=rs11}
T {matched 5 kOhm unit} 565 840 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 780 900 0 0 {name=r_ref12 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 870 0 0 {name=l307 lab=rs11}
C {lab_pin.sym} 780 930 0 0 {name=l308 lab=rs12}
T {matched 5 kOhm unit} 825 840 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 900 0 0 {name=r_ref13 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 870 0 0 {name=l309 lab=rs12}
C {lab_pin.sym} 1040 930 0 0 {name=l310 lab=rs13}
T {matched 5 kOhm unit} 1085 840 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1300 900 0 0 {name=r_ref14 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 870 0 0 {name=l311 lab=rs13}
C {lab_pin.sym} 1300 930 0 0 {name=l312 lab=rs14}
T {matched 5 kOhm unit} 1345 840 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 1120 0 0 {name=r_ref15 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1090 0 0 {name=l313 lab=rs14}
C {lab_pin.sym} 0 1150 0 0 {name=l314 lab=rs15}
T {matched 5 kOhm unit} 45 1060 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 260 1120 0 0 {name=r_ref16 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1090 0 0 {name=l315 lab=rs15}
C {lab_pin.sym} 260 1150 0 0 {name=l316 lab=vss}
T {matched 5 kOhm unit} 305 1060 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=r_up1 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l317 lab=div_top}
C {lab_pin.sym} 0 1430 0 0 {name=l318 lab=ru1}
T {matched 5 kOhm unit} 45 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 260 1400 0 0 {name=r_up2 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1370 0 0 {name=l319 lab=ru1}
C {lab_pin.sym} 260 1430 0 0 {name=l320 lab=ru2}
T {matched 5 kOhm unit} 305 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 520 1400 0 0 {name=r_up3 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1370 0 0 {name=l321 lab=ru2}
C {lab_pin.sym} 520 1430 0 0 {name=l322 lab=ru3}
T {matched 5 kOhm unit} 565 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 780 1400 0 0 {name=r_up4 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1370 0 0 {name=l323 lab=ru3}
C {lab_pin.sym} 780 1430 0 0 {name=l324 lab=ru4}
T {matched 5 kOhm unit} 825 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 1400 0 0 {name=r_up5 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1370 0 0 {name=l325 lab=ru4}
C {lab_pin.sym} 1040 1430 0 0 {name=l326 lab=ru5}
T {matched 5 kOhm unit} 1085 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1300 1400 0 0 {name=r_up6 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1370 0 0 {name=l327 lab=ru5}
C {lab_pin.sym} 1300 1430 0 0 {name=l328 lab=ru6}
T {matched 5 kOhm unit} 1345 1340 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 1620 0 0 {name=r_up7 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1590 0 0 {name=l329 lab=ru6}
C {lab_pin.sym} 0 1650 0 0 {name=l330 lab=ru7}
T {matched 5 kOhm unit} 45 1560 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 260 1620 0 0 {name=r_up8 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1590 0 0 {name=l331 lab=ru7}
C {lab_pin.sym} 260 1650 0 0 {name=l332 lab=ru8}
T {matched 5 kOhm unit} 305 1560 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 520 1620 0 0 {name=r_up9 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1590 0 0 {name=l333 lab=ru8}
C {lab_pin.sym} 520 1650 0 0 {name=l334 lab=ru9}
T {matched 5 kOhm unit} 565 1560 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 780 1620 0 0 {name=r_up10 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1590 0 0 {name=l335 lab=ru9}
C {lab_pin.sym} 780 1650 0 0 {name=l336 lab=ru10}
T {matched 5 kOhm unit} 825 1560 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 1620 0 0 {name=r_up11 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1590 0 0 {name=l337 lab=ru10}
C {lab_pin.sym} 1040 1650 0 0 {name=l338 lab=ru11}
T {matched 5 kOhm unit} 1085 1560 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1300 1620 0 0 {name=r_up12 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1590 0 0 {name=l339 lab=ru11}
C {lab_pin.sym} 1300 1650 0 0 {name=l340 lab=ru12}
T {matched 5 kOhm unit} 1345 1560 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 1840 0 0 {name=r_up13 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1810 0 0 {name=l341 lab=ru12}
C {lab_pin.sym} 0 1870 0 0 {name=l342 lab=ru13}
T {matched 5 kOhm unit} 45 1780 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 260 1840 0 0 {name=r_up14 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1810 0 0 {name=l343 lab=ru13}
C {lab_pin.sym} 260 1870 0 0 {name=l344 lab=vref_string}
T {matched 5 kOhm unit} 305 1780 0 0 0.18 0.18 {}
T {VREF filter, four 260 kOhm units, each folded into ten 50 um segments} 0 2000 0 0 0.25 0.25 {}
T {r_filt1: 260 kOhm unit, four make the 1.04 MOhm filter} 1550 2080 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 2140 0 0 {name=r_filt1_1 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2110 0 0 {name=l401 lab=vref_string}
C {lab_pin.sym} 0 2170 0 0 {name=l402 lab=rf1_1}
C {sg13g2_pr/rppd.sym} 150 2140 0 0 {name=r_filt1_2 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 2110 0 0 {name=l403 lab=rf1_1}
C {lab_pin.sym} 150 2170 0 0 {name=l404 lab=rf1_2}
C {sg13g2_pr/rppd.sym} 300 2140 0 0 {name=r_filt1_3 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2110 0 0 {name=l405 lab=rf1_2}
C {lab_pin.sym} 300 2170 0 0 {name=l406 lab=rf1_3}
C {sg13g2_pr/rppd.sym} 450 2140 0 0 {name=r_filt1_4 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 2110 0 0 {name=l407 lab=rf1_3}
C {lab_pin.sym} 450 2170 0 0 {name=l408 lab=rf1_4}
C {sg13g2_pr/rppd.sym} 600 2140 0 0 {name=r_filt1_5 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2110 0 0 {name=l409 lab=rf1_4}
C {lab_pin.sym} 600 2170 0 0 {name=l410 lab=rf1_5}
C {sg13g2_pr/rppd.sym} 750 2140 0 0 {name=r_filt1_6 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 2110 0 0 {name=l411 lab=rf1_5}
C {lab_pin.sym} 750 2170 0 0 {name=l412 lab=rf1_6}
C {sg13g2_pr/rppd.sym} 900 2140 0 0 {name=r_filt1_7 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2110 0 0 {name=l413 lab=rf1_6}
C {lab_pin.sym} 900 2170 0 0 {name=l414 lab=rf1_7}
C {sg13g2_pr/rppd.sym} 1050 2140 0 0 {name=r_filt1_8 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 2110 0 0 {name=l415 lab=rf1_7}
C {lab_pin.sym} 1050 2170 0 0 {name=l416 lab=rf1_8}
C {sg13g2_pr/rppd.sym} 1200 2140 0 0 {name=r_filt1_9 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2110 0 0 {name=l417 lab=rf1_8}
C {lab_pin.sym} 1200 2170 0 0 {name=l418 lab=rf1_9}
C {sg13g2_pr/rppd.sym} 1350 2140 0 0 {name=r_filt1_10 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 2110 0 0 {name=l419 lab=rf1_9}
C {lab_pin.sym} 1350 2170 0 0 {name=l420 lab=rf1}
T {r_filt2: 260 kOhm unit, four make the 1.04 MOhm filter} 1550 2300 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 2360 0 0 {name=r_filt2_1 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2330 0 0 {name=l421 lab=rf1}
C {lab_pin.sym} 0 2390 0 0 {name=l422 lab=rf2_1}
C {sg13g2_pr/rppd.sym} 150 2360 0 0 {name=r_filt2_2 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 2330 0 0 {name=l423 lab=rf2_1}
C {lab_pin.sym} 150 2390 0 0 {name=l424 lab=rf2_2}
C {sg13g2_pr/rppd.sym} 300 2360 0 0 {name=r_filt2_3 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2330 0 0 {name=l425 lab=rf2_2}
C {lab_pin.sym} 300 2390 0 0 {name=l426 lab=rf2_3}
C {sg13g2_pr/rppd.sym} 450 2360 0 0 {name=r_filt2_4 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 2330 0 0 {name=l427 lab=rf2_3}
C {lab_pin.sym} 450 2390 0 0 {name=l428 lab=rf2_4}
C {sg13g2_pr/rppd.sym} 600 2360 0 0 {name=r_filt2_5 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2330 0 0 {name=l429 lab=rf2_4}
C {lab_pin.sym} 600 2390 0 0 {name=l430 lab=rf2_5}
C {sg13g2_pr/rppd.sym} 750 2360 0 0 {name=r_filt2_6 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 2330 0 0 {name=l431 lab=rf2_5}
C {lab_pin.sym} 750 2390 0 0 {name=l432 lab=rf2_6}
C {sg13g2_pr/rppd.sym} 900 2360 0 0 {name=r_filt2_7 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2330 0 0 {name=l433 lab=rf2_6}
C {lab_pin.sym} 900 2390 0 0 {name=l434 lab=rf2_7}
C {sg13g2_pr/rppd.sym} 1050 2360 0 0 {name=r_filt2_8 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 2330 0 0 {name=l435 lab=rf2_7}
C {lab_pin.sym} 1050 2390 0 0 {name=l436 lab=rf2_8}
C {sg13g2_pr/rppd.sym} 1200 2360 0 0 {name=r_filt2_9 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2330 0 0 {name=l437 lab=rf2_8}
C {lab_pin.sym} 1200 2390 0 0 {name=l438 lab=rf2_9}
C {sg13g2_pr/rppd.sym} 1350 2360 0 0 {name=r_filt2_10 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 2330 0 0 {name=l439 lab=rf2_9}
C {lab_pin.sym} 1350 2390 0 0 {name=l440 lab=rf2}
T {r_filt3: 260 kOhm unit, four make the 1.04 MOhm filter} 1550 2520 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 2580 0 0 {name=r_filt3_1 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2550 0 0 {name=l441 lab=rf2}
C {lab_pin.sym} 0 2610 0 0 {name=l442 lab=rf3_1}
C {sg13g2_pr/rppd.sym} 150 2580 0 0 {name=r_filt3_2 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 2550 0 0 {name=l443 lab=rf3_1}
C {lab_pin.sym} 150 2610 0 0 {name=l444 lab=rf3_2}
C {sg13g2_pr/rppd.sym} 300 2580 0 0 {name=r_filt3_3 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2550 0 0 {name=l445 lab=rf3_2}
C {lab_pin.sym} 300 2610 0 0 {name=l446 lab=rf3_3}
C {sg13g2_pr/rppd.sym} 450 2580 0 0 {name=r_filt3_4 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 2550 0 0 {name=l447 lab=rf3_3}
C {lab_pin.sym} 450 2610 0 0 {name=l448 lab=rf3_4}
C {sg13g2_pr/rppd.sym} 600 2580 0 0 {name=r_filt3_5 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2550 0 0 {name=l449 lab=rf3_4}
C {lab_pin.sym} 600 2610 0 0 {name=l450 lab=rf3_5}
C {sg13g2_pr/rppd.sym} 750 2580 0 0 {name=r_filt3_6 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 2550 0 0 {name=l451 lab=rf3_5}
C {lab_pin.sym} 750 2610 0 0 {name=l452 lab=rf3_6}
C {sg13g2_pr/rppd.sym} 900 2580 0 0 {name=r_filt3_7 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2550 0 0 {name=l453 lab=rf3_6}
C {lab_pin.sym} 900 2610 0 0 {name=l454 lab=rf3_7}
C {sg13g2_pr/rppd.sym} 1050 2580 0 0 {name=r_filt3_8 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 2550 0 0 {name=l455 lab=rf3_7}
C {lab_pin.sym} 1050 2610 0 0 {name=l456 lab=rf3_8}
C {sg13g2_pr/rppd.sym} 1200 2580 0 0 {name=r_filt3_9 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2550 0 0 {name=l457 lab=rf3_8}
C {lab_pin.sym} 1200 2610 0 0 {name=l458 lab=rf3_9}
C {sg13g2_pr/rppd.sym} 1350 2580 0 0 {name=r_filt3_10 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 2550 0 0 {name=l459 lab=rf3_9}
C {lab_pin.sym} 1350 2610 0 0 {name=l460 lab=rf3}
T {r_filt4: 260 kOhm unit, four make the 1.04 MOhm filter} 1550 2740 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 2800 0 0 {name=r_filt4_1 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l461 lab=rf3}
C {lab_pin.sym} 0 2830 0 0 {name=l462 lab=rf4_1}
C {sg13g2_pr/rppd.sym} 150 2800 0 0 {name=r_filt4_2 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 2770 0 0 {name=l463 lab=rf4_1}
C {lab_pin.sym} 150 2830 0 0 {name=l464 lab=rf4_2}
C {sg13g2_pr/rppd.sym} 300 2800 0 0 {name=r_filt4_3 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2770 0 0 {name=l465 lab=rf4_2}
C {lab_pin.sym} 300 2830 0 0 {name=l466 lab=rf4_3}
C {sg13g2_pr/rppd.sym} 450 2800 0 0 {name=r_filt4_4 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 2770 0 0 {name=l467 lab=rf4_3}
C {lab_pin.sym} 450 2830 0 0 {name=l468 lab=rf4_4}
C {sg13g2_pr/rppd.sym} 600 2800 0 0 {name=r_filt4_5 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2770 0 0 {name=l469 lab=rf4_4}
C {lab_pin.sym} 600 2830 0 0 {name=l470 lab=rf4_5}
C {sg13g2_pr/rppd.sym} 750 2800 0 0 {name=r_filt4_6 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 2770 0 0 {name=l471 lab=rf4_5}
C {lab_pin.sym} 750 2830 0 0 {name=l472 lab=rf4_6}
C {sg13g2_pr/rppd.sym} 900 2800 0 0 {name=r_filt4_7 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2770 0 0 {name=l473 lab=rf4_6}
C {lab_pin.sym} 900 2830 0 0 {name=l474 lab=rf4_7}
C {sg13g2_pr/rppd.sym} 1050 2800 0 0 {name=r_filt4_8 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 2770 0 0 {name=l475 lab=rf4_7}
C {lab_pin.sym} 1050 2830 0 0 {name=l476 lab=rf4_8}
C {sg13g2_pr/rppd.sym} 1200 2800 0 0 {name=r_filt4_9 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2770 0 0 {name=l477 lab=rf4_8}
C {lab_pin.sym} 1200 2830 0 0 {name=l478 lab=rf4_9}
C {sg13g2_pr/rppd.sym} 1350 2800 0 0 {name=r_filt4_10 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 2770 0 0 {name=l479 lab=rf4_9}
C {lab_pin.sym} 1350 2830 0 0 {name=l480 lab=vref_raw}
T {One-shot resistor, folded into seventeen 50 um segments} 0 2960 0 0 0.25 0.25 {}
T {r_delay: 440 kOhm, bypass opens about 0.72 us after en} 1550 3040 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 3100 0 0 {name=r_delay1 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3070 0 0 {name=l481 lab=en}
C {lab_pin.sym} 0 3130 0 0 {name=l482 lab=rd1}
C {sg13g2_pr/rppd.sym} 150 3100 0 0 {name=r_delay2 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 3070 0 0 {name=l483 lab=rd1}
C {lab_pin.sym} 150 3130 0 0 {name=l484 lab=rd2}
C {sg13g2_pr/rppd.sym} 300 3100 0 0 {name=r_delay3 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3070 0 0 {name=l485 lab=rd2}
C {lab_pin.sym} 300 3130 0 0 {name=l486 lab=rd3}
C {sg13g2_pr/rppd.sym} 450 3100 0 0 {name=r_delay4 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 3070 0 0 {name=l487 lab=rd3}
C {lab_pin.sym} 450 3130 0 0 {name=l488 lab=rd4}
C {sg13g2_pr/rppd.sym} 600 3100 0 0 {name=r_delay5 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 3070 0 0 {name=l489 lab=rd4}
C {lab_pin.sym} 600 3130 0 0 {name=l490 lab=rd5}
C {sg13g2_pr/rppd.sym} 750 3100 0 0 {name=r_delay6 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 3070 0 0 {name=l491 lab=rd5}
C {lab_pin.sym} 750 3130 0 0 {name=l492 lab=rd6}
C {sg13g2_pr/rppd.sym} 900 3100 0 0 {name=r_delay7 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 3070 0 0 {name=l493 lab=rd6}
C {lab_pin.sym} 900 3130 0 0 {name=l494 lab=rd7}
C {sg13g2_pr/rppd.sym} 1050 3100 0 0 {name=r_delay8 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 3070 0 0 {name=l495 lab=rd7}
C {lab_pin.sym} 1050 3130 0 0 {name=l496 lab=rd8}
C {sg13g2_pr/rppd.sym} 1200 3100 0 0 {name=r_delay9 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3070 0 0 {name=l497 lab=rd8}
C {lab_pin.sym} 1200 3130 0 0 {name=l498 lab=rd9}
C {sg13g2_pr/rppd.sym} 1350 3100 0 0 {name=r_delay10 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 3070 0 0 {name=l499 lab=rd9}
C {lab_pin.sym} 1350 3130 0 0 {name=l500 lab=rd10}
C {sg13g2_pr/rppd.sym} 0 3320 0 0 {name=r_delay11 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3290 0 0 {name=l501 lab=rd10}
C {lab_pin.sym} 0 3350 0 0 {name=l502 lab=rd11}
C {sg13g2_pr/rppd.sym} 150 3320 0 0 {name=r_delay12 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 3290 0 0 {name=l503 lab=rd11}
C {lab_pin.sym} 150 3350 0 0 {name=l504 lab=rd12}
C {sg13g2_pr/rppd.sym} 300 3320 0 0 {name=r_delay13 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3290 0 0 {name=l505 lab=rd12}
C {lab_pin.sym} 300 3350 0 0 {name=l506 lab=rd13}
C {sg13g2_pr/rppd.sym} 450 3320 0 0 {name=r_delay14 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 3290 0 0 {name=l507 lab=rd13}
C {lab_pin.sym} 450 3350 0 0 {name=l508 lab=rd14}
C {sg13g2_pr/rppd.sym} 600 3320 0 0 {name=r_delay15 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 3290 0 0 {name=l509 lab=rd14}
C {lab_pin.sym} 600 3350 0 0 {name=l510 lab=rd15}
C {sg13g2_pr/rppd.sym} 750 3320 0 0 {name=r_delay16 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 3290 0 0 {name=l511 lab=rd15}
C {lab_pin.sym} 750 3350 0 0 {name=l512 lab=rd16}
C {sg13g2_pr/rppd.sym} 900 3320 0 0 {name=r_delay17 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 3290 0 0 {name=l513 lab=rd16}
C {lab_pin.sym} 900 3350 0 0 {name=l514 lab=delay}
