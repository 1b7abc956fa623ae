v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
level_shifter.sch   dvdd logic to vdd logic, no static current
------------------------------------------------} -400 -620 0 0 0.4 0.4 {}
T {Expected at tt, vdd 3.3 V, dvdd 1.2 V
in = 1.2 V: na = 3.3 V, nb = 0 V, out = 3.3 V, out_b = 0 V
in = 0 V:   na = 0 V, nb = 3.3 V, out = 0 V, out_b = 3.3 V
static current from vdd and dvdd: leakage only (below 1 nA at 27 C)
edges: about 1 ns at out with 100 fF load} -400 -500 0 0 0.25 0.25 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -300 -300 0 0 {name=p2 lab=out}
C {opin.sym} -300 -260 0 0 {name=p3 lab=out_b}
C {iopin.sym} -400 -220 0 0 {name=p4 lab=dvdd}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p6 lab=vss}
T {input inverter on dvdd} -200 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 -240 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2x NMOS for a mid trip at 1.08 V} -150 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} -160 -270 0 0 {name=l1 lab=dvdd}
C {lab_pin.sym} -200 -240 0 0 {name=l2 lab=in}
C {lab_pin.sym} -160 -210 0 0 {name=l3 lab=in_b}
C {lab_pin.sym} -160 -240 0 0 {name=l4 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 -120 0 0 {name=MN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum hv NMOS} -150 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} -160 -150 0 0 {name=l5 lab=in_b}
C {lab_pin.sym} -200 -120 0 0 {name=l6 lab=in}
C {lab_pin.sym} -160 -90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -160 -120 0 0 {name=l8 lab=vss}
T {cross-coupled stage on vdd} 100 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -240 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak: MN2 must win at 1.08 V gate drive} 150 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 -270 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 100 -240 0 0 {name=l10 lab=na}
C {lab_pin.sym} 140 -210 0 0 {name=l11 lab=nb}
C {lab_pin.sym} 140 -240 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -240 0 0 {name=MP3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches MP2} 450 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -270 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 400 -240 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 440 -210 0 0 {name=l15 lab=na}
C {lab_pin.sym} 440 -240 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -120 0 0 {name=MN2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {8x the strength of MP3 at ss_cold} 150 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 -150 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 100 -120 0 0 {name=l18 lab=in}
C {lab_pin.sym} 140 -90 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 140 -120 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -120 0 0 {name=MN3 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches MN2} 450 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -150 0 0 {name=l21 lab=na}
C {lab_pin.sym} 400 -120 0 0 {name=l22 lab=in_b}
C {lab_pin.sym} 440 -90 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 440 -120 0 0 {name=l24 lab=vss}
T {output inverters on vdd} 700 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -240 0 0 {name=MP4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives a pad switch gate bank} 750 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 -270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 700 -240 0 0 {name=l26 lab=na}
C {lab_pin.sym} 740 -210 0 0 {name=l27 lab=out_b}
C {lab_pin.sym} 740 -240 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -120 0 0 {name=MN4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half of MP4 for a centred trip} 750 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 -150 0 0 {name=l29 lab=out_b}
C {lab_pin.sym} 700 -120 0 0 {name=l30 lab=na}
C {lab_pin.sym} 740 -90 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 740 -120 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -240 0 0 {name=MP5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches MP4} 1050 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1000 -240 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 1040 -210 0 0 {name=l35 lab=out}
C {lab_pin.sym} 1040 -240 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -120 0 0 {name=MN5 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches MN4} 1050 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -150 0 0 {name=l37 lab=out}
C {lab_pin.sym} 1000 -120 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 1040 -90 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1040 -120 0 0 {name=l40 lab=vss}
