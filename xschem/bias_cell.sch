v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
bias_cell.sch    constant-gm bias cell with start-up and enable
==============================================================} -700 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -650 -300 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -650 -250 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -650 -200 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -650 -150 0 0 {name=p4 lab=en_b}
C {devices/opin.sym} -650 -100 0 0 {name=p5 lab=ibias_amp}
C {devices/opin.sym} -650 -50 0 0 {name=p6 lab=ibias_buf}
T {---- core: beta multiplier, K = 4 ----} -40 -380 0 0 0.3 0.3 {}
T {---- start-up ----} 560 -380 0 0 0.3 0.3 {}
T {---- enable ----} 1060 -380 0 0 0.3 0.3 {}
T {---- outputs: 5 units, 10 uA sunk each ----} 1560 -380 0 0 0.3 0.3 {}
T {---- estimated wire load ----} -40 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1
l=2u
w=4.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 2 0 {name=l7 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 -170 2 0 {name=l8 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l10 sig_type=std_logic lab=vin}
T {2 uA at 0.25 V overdrive,
long L for line rejection} -40 -155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -200 0 0 {name=MP2
l=2u
w=4.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -230 2 0 {name=l11 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 270 -170 2 0 {name=l12 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 230 -200 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 270 -200 2 0 {name=l14 sig_type=std_logic lab=vin}
T {matched to MP1} 210 -155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1
l=2u
w=4.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 2 0 {name=l15 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 130 2 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 100 2 0 {name=l18 sig_type=std_logic lab=vss}
T {2 uA unit, about 0.15 V overdrive
so outputs comply from 0.4 V} -40 145 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 100 0 0 {name=MN2
l=2u
w=18.4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 70 2 0 {name=l19 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 270 130 2 0 {name=l20 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 230 100 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 270 100 2 0 {name=l22 sig_type=std_logic lab=vss}
T {four units of MN1 (K = 4)} 210 145 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 420 220 0 0 {name=R1
w=1u
l=142u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 420 190 2 0 {name=l23 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 420 250 2 0 {name=l24 sig_type=std_logic lab=vss}
T {about 37 kOhm: sets 2 uA
with gm(MN1) = 1/R} 380 265 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MDP
l=30u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 2 0 {name=l25 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 620 -170 2 0 {name=l26 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l27 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 620 -200 2 0 {name=l28 sig_type=std_logic lab=vin}
T {weak pull-up, about 0.2 uA,
only while enabled} 560 -155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MDN
l=2u
w=4.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 70 2 0 {name=l29 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 620 130 2 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 100 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 100 2 0 {name=l32 sig_type=std_logic lab=vss}
T {one unit: outweighs MDP ten to
one once the core runs} 560 145 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 100 0 0 {name=MS
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 870 70 2 0 {name=l33 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 870 130 2 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 100 0 0 {name=l35 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 870 100 2 0 {name=l36 sig_type=std_logic lab=vss}
T {start-up device: pulls vbp
down hard while the core is dead} 810 145 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -200 0 0 {name=MPE
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -230 2 0 {name=l37 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1120 -170 2 0 {name=l38 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l39 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1120 -200 2 0 {name=l40 sig_type=std_logic lab=vin}
T {holds vbp at vin when off} 1060 -155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=MNE
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 70 2 0 {name=l41 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1120 130 2 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l43 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1120 100 2 0 {name=l44 sig_type=std_logic lab=vss}
T {holds vbn at vss when off} 1060 145 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 100 0 0 {name=MNX
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1370 70 2 0 {name=l45 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1370 130 2 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1330 100 0 0 {name=l47 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1370 100 2 0 {name=l48 sig_type=std_logic lab=vss}
T {keeps MS off when off} 1310 145 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=MOA
l=2u
w=23u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 70 2 0 {name=l49 sig_type=std_logic lab=ibias_amp}
C {devices/lab_pin.sym} 1620 130 2 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l51 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1620 100 2 0 {name=l52 sig_type=std_logic lab=vss}
T {five units of MN1: 10 uA} 1560 145 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1850 100 0 0 {name=MOB
l=2u
w=23u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1870 70 2 0 {name=l53 sig_type=std_logic lab=ibias_buf}
C {devices/lab_pin.sym} 1870 130 2 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1830 100 0 0 {name=l55 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1870 100 2 0 {name=l56 sig_type=std_logic lab=vss}
T {five units of MN1: 10 uA} 1810 145 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 470 2 0 {name=l57 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 0 530 2 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 500 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 250 470 2 0 {name=l59 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 250 530 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 500 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 500 470 2 0 {name=l61 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 500 530 2 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 500 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 750 470 2 0 {name=l63 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 750 530 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 500 0 0 {name=CW5 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1000 470 2 0 {name=l65 sig_type=std_logic lab=ibias_amp}
C {devices/lab_pin.sym} 1000 530 2 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1250 500 0 0 {name=CW6 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1250 470 2 0 {name=l67 sig_type=std_logic lab=ibias_buf}
C {devices/lab_pin.sym} 1250 530 2 0 {name=l68 sig_type=std_logic lab=vss}
T {Generated by scripts/schematics/bias_cell.py. Edit the script, not this file.} -700 -440 0 0 0.25 0.25 {}
