v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
vref_buffer.sch   VREF buffer, super source follower
------------------------------------------------} -400 -1300 0 0 0.4 0.4 {}
T {Operating point at tt (3.3 V, 27 C, ibias = 10 uA)

node        voltage
ibias       2.41 V
nbias       0.91 V
tail        2.29 V
mirror      1.49 V
drive       0.71 V
shunt       0.85 V
out         1.602 V  (in + 4.3 mV)

branch      current
mp_tail     100 uA
mp_nbias    100 uA
mp_source   283 uA
mp_follow   100 uA
mn_shunt    182 uA, sinks the pulse on top
buffer      494 uA from vdd

sleep (en low): ibias at vdd, nbias, drive, shunt at vss} 1700 -1300 0 0 0.25 0.25 {}
C {ipin.sym} -400 -1000 0 0 {name=p1 lab=in}
C {opin.sym} -400 -960 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -920 0 0 {name=p3 lab=inn}
C {iopin.sym} -400 -880 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 -840 0 0 {name=p5 lab=en}
C {ipin.sym} -400 -800 0 0 {name=p6 lab=en_b}
C {iopin.sym} -400 -760 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -720 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -900 0 0 {name=mp_bias l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -900 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -870 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 -900 0 0 {name=l4 lab=vdd}
T {diode for ib_vref, 10 uA} 45 -960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -900 0 0 {name=pd_bias l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -930 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 240 -900 0 0 {name=l6 lab=en}
C {lab_pin.sym} 280 -870 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 280 -900 0 0 {name=l8 lab=vdd}
T {PMOS gate line to vdd} 305 -960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -900 0 0 {name=mp_nbias l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -930 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 500 -900 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 540 -870 0 0 {name=l11 lab=nbias}
C {lab_pin.sym} 540 -900 0 0 {name=l12 lab=vdd}
T {100 uA into mn_nbias, 1:1 to mn_sink for low noise} 565 -960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -900 0 0 {name=mn_nbias l=1u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -930 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 760 -900 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 800 -870 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 -900 0 0 {name=l16 lab=vss}
T {10 units of 2u/1u, matched to mn_sink} 825 -960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -900 0 0 {name=pd_nbias l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -930 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} 1020 -900 0 0 {name=l18 lab=en_b}
C {lab_pin.sym} 1060 -870 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1060 -900 0 0 {name=l20 lab=vss}
T {NMOS gate line to vss} 1085 -960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -900 0 0 {name=mp_tail l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -930 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 -900 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 1320 -870 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 1320 -900 0 0 {name=l24 lab=vdd}
T {100 uA tail} 1345 -960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -680 0 0 {name=mp_in1 l=0.5u w=60u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -710 0 0 {name=l25 lab=tail}
C {lab_pin.sym} -20 -680 0 0 {name=l26 lab=in}
C {lab_pin.sym} 20 -650 0 0 {name=l27 lab=mirror}
C {lab_pin.sym} 20 -680 0 0 {name=l28 lab=tail}
T {120 um for gm and low noise, well tied to tail
unit 1 of 2 in the common centroid} 45 -740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -680 0 0 {name=mp_inn1 l=0.5u w=60u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -710 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 240 -680 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 280 -650 0 0 {name=l31 lab=drive}
C {lab_pin.sym} 280 -680 0 0 {name=l32 lab=tail}
T {matched to mp_in
unit 1 of 2 in the common centroid} 305 -740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -680 0 0 {name=mn_mirror l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -710 0 0 {name=l33 lab=mirror}
C {lab_pin.sym} 500 -680 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} 540 -650 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 540 -680 0 0 {name=l36 lab=vss}
T {load diode, 50 uA, long L keeps its gm and noise low} 565 -740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -680 0 0 {name=mn_drive l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -710 0 0 {name=l37 lab=drive}
C {lab_pin.sym} 760 -680 0 0 {name=l38 lab=mirror}
C {lab_pin.sym} 800 -650 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 800 -680 0 0 {name=l40 lab=vss}
T {matched to mn_mirror} 825 -740 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -680 0 0 {name=c_comp model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -710 0 0 {name=l41 lab=drive}
C {lab_pin.sym} 1040 -650 0 0 {name=l42 lab=vss}
T {1.35 pF, dominant pole, UGF near 60 MHz} 1085 -740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -680 0 0 {name=pd_drive l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -710 0 0 {name=l43 lab=drive}
C {lab_pin.sym} 1280 -680 0 0 {name=l44 lab=en_b}
C {lab_pin.sym} 1320 -650 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1320 -680 0 0 {name=l46 lab=vss}
T {follower gate to vss} 1345 -740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -460 0 0 {name=mp_follow l=0.5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -490 0 0 {name=l47 lab=out}
C {lab_pin.sym} -20 -460 0 0 {name=l48 lab=drive}
C {lab_pin.sym} 20 -430 0 0 {name=l49 lab=shunt}
C {lab_pin.sym} 20 -460 0 0 {name=l50 lab=out}
T {follower of the SSF, own well at out} 45 -520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -460 0 0 {name=mn_sink l=1u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -490 0 0 {name=l51 lab=shunt}
C {lab_pin.sym} 240 -460 0 0 {name=l52 lab=nbias}
C {lab_pin.sym} 280 -430 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 280 -460 0 0 {name=l54 lab=vss}
T {100 uA, narrow to keep the shunt node light} 305 -520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -460 0 0 {name=mn_shunt l=0.6u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -490 0 0 {name=l55 lab=out}
C {lab_pin.sym} 500 -460 0 0 {name=l56 lab=shunt}
C {lab_pin.sym} 540 -430 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 540 -460 0 0 {name=l58 lab=vss}
T {180 uA quiescent, sinks the pulse on top} 565 -520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -460 0 0 {name=pd_shunt l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -490 0 0 {name=l59 lab=shunt}
C {lab_pin.sym} 760 -460 0 0 {name=l60 lab=en_b}
C {lab_pin.sym} 800 -430 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 800 -460 0 0 {name=l62 lab=vss}
T {shunt gate to vss} 825 -520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -460 0 0 {name=mp_source l=1u w=280u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -490 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1020 -460 0 0 {name=l64 lab=ibias}
C {lab_pin.sym} 1060 -430 0 0 {name=l65 lab=out}
C {lab_pin.sym} 1060 -460 0 0 {name=l66 lab=vdd}
T {280 uA into out} 1085 -520 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=mp_in2 l=0.5u w=60u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l67 lab=tail}
C {lab_pin.sym} -20 -240 0 0 {name=l68 lab=in}
C {lab_pin.sym} 20 -210 0 0 {name=l69 lab=mirror}
C {lab_pin.sym} 20 -240 0 0 {name=l70 lab=tail}
T {unit 2 of mp_in} 45 -300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -240 0 0 {name=mp_inn2 l=0.5u w=60u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -270 0 0 {name=l71 lab=tail}
C {lab_pin.sym} 240 -240 0 0 {name=l72 lab=inn}
C {lab_pin.sym} 280 -210 0 0 {name=l73 lab=drive}
C {lab_pin.sym} 280 -240 0 0 {name=l74 lab=tail}
T {unit 2 of mp_inn} 305 -300 0 0 0.18 0.18 {}
