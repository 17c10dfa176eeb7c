v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
bias_cell.sch    constant-gm bias cell with start-up and enable
==============================================================} -400 -760 0 0 0.4 0.4 {}
N -400 -620 -320 -620 {}
N -400 -590 -320 -590 {}
N -400 -560 -320 -560 {}
N -400 -530 -320 -530 {}
N -400 -500 -320 -500 {}
N -400 -470 -320 -470 {}
N -400 -440 -320 -440 {}
N 120 -300 200 -300 {}
N 200 -300 280 -300 {}
N 320 -270 320 -250 {}
N 200 -250 320 -250 {}
N 200 -300 200 -250 {}
N 120 -100 200 -100 {}
N 200 -100 280 -100 {}
N 80 -270 80 -220 {}
N 80 -220 80 -200 {}
N 80 -200 80 -160 {}
N 80 -160 80 -130 {}
N 80 -160 200 -160 {}
N 200 -160 200 -100 {}
N 320 -270 320 -250 {}
N 320 -250 320 -240 {}
N 320 -240 320 -200 {}
N 320 -200 320 -130 {}
N 320 -70 320 -10 {}
N -100 -400 60 -400 {}
N 60 -400 80 -400 {}
N 80 -400 320 -400 {}
N 320 -400 340 -400 {}
N 340 -400 440 -400 {}
N 440 -400 460 -400 {}
N 460 -400 500 -400 {}
N -100 80 -40 80 {}
N -40 80 -20 80 {}
N -20 80 60 80 {}
N 60 80 80 80 {}
N 80 80 320 80 {}
N 320 80 340 80 {}
N 340 80 440 80 {}
N 440 80 460 80 {}
N 460 80 500 80 {}
N 80 -400 80 -330 {}
N 320 -400 320 -330 {}
N 60 -300 80 -300 {}
N 60 -400 60 -300 {}
N 320 -300 340 -300 {}
N 340 -400 340 -300 {}
N 80 -70 80 80 {}
N 320 50 320 80 {}
N 60 -100 80 -100 {}
N 60 -100 60 80 {}
N 320 -100 340 -100 {}
N 340 -100 340 80 {}
N 440 -400 440 -360 {}
N 440 -330 460 -330 {}
N 460 -400 460 -330 {}
N 440 -300 440 -240 {}
N 440 -240 440 -220 {}
N 320 -240 440 -240 {}
N 440 -160 440 80 {}
N 440 -190 460 -190 {}
N 460 -190 460 80 {}
N -40 -200 -40 -130 {}
N -40 -200 80 -200 {}
N -40 -70 -40 80 {}
N -40 -100 -20 -100 {}
N -20 -100 -20 80 {}
N 20 -220 80 -220 {}
N 660 -400 720 -400 {}
N 720 -400 740 -400 {}
N 740 -400 980 -400 {}
N 660 80 720 80 {}
N 720 80 740 80 {}
N 740 80 920 80 {}
N 920 80 940 80 {}
N 940 80 980 80 {}
N 720 -400 720 -360 {}
N 720 -330 740 -330 {}
N 740 -400 740 -330 {}
N 720 -300 720 -240 {}
N 720 -240 720 -200 {}
N 720 -200 720 -130 {}
N 720 -70 720 80 {}
N 720 -100 740 -100 {}
N 740 -100 740 80 {}
N 920 -200 920 -130 {}
N 720 -200 920 -200 {}
N 920 -70 920 80 {}
N 920 -100 940 -100 {}
N 940 -100 940 80 {}
N 720 -240 800 -240 {}
N 1160 80 1260 80 {}
N 1260 80 1280 80 {}
N 1280 80 1460 80 {}
N 1460 80 1480 80 {}
N 1480 80 1660 80 {}
N 1660 80 1680 80 {}
N 1680 80 1760 80 {}
N 1160 -160 1220 -160 {}
N 1220 -160 1420 -160 {}
N 1420 -160 1620 -160 {}
N 1220 -160 1220 -100 {}
N 1260 -260 1260 -130 {}
N 1260 -70 1260 80 {}
N 1260 -100 1280 -100 {}
N 1280 -100 1280 80 {}
N 1420 -160 1420 -100 {}
N 1460 -260 1460 -130 {}
N 1460 -70 1460 80 {}
N 1460 -100 1480 -100 {}
N 1480 -100 1480 80 {}
N 1620 -160 1620 -100 {}
N 1660 -260 1660 -130 {}
N 1660 -70 1660 80 {}
N 1660 -100 1680 -100 {}
N 1680 -100 1680 80 {}
N 320 -200 380 -200 {}
N 320 -10 380 -10 {}
C {devices/iopin.sym} -400 -620 0 0 {name=p1 lab=vin}
C {devices/lab_pin.sym} -320 -620 2 0 {name=l1 sig_type=std_logic lab=vin}
C {devices/iopin.sym} -400 -590 0 0 {name=p2 lab=vss}
C {devices/lab_pin.sym} -320 -590 2 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=en}
C {devices/lab_pin.sym} -320 -560 2 0 {name=l3 sig_type=std_logic lab=en}
C {devices/ipin.sym} -400 -530 0 0 {name=p4 lab=en_b}
C {devices/lab_pin.sym} -320 -530 2 0 {name=l4 sig_type=std_logic lab=en_b}
C {devices/opin.sym} -400 -500 0 0 {name=p5 lab=ibias_amp}
C {devices/lab_pin.sym} -320 -500 2 0 {name=l5 sig_type=std_logic lab=ibias_amp}
C {devices/opin.sym} -400 -470 0 0 {name=p6 lab=ibias_buf}
C {devices/lab_pin.sym} -320 -470 2 0 {name=l6 sig_type=std_logic lab=ibias_buf}
C {devices/opin.sym} -400 -440 0 0 {name=p7 lab=ibias_pg}
C {devices/lab_pin.sym} -320 -440 2 0 {name=l7 sig_type=std_logic lab=ibias_pg}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 1 {name=MP1
l=2u
w=4.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MP2
l=2u
w=4.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 1 {name=MN1
l=2u
w=4.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MN2
l=2u
w=18.4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 320 20 0 0 {name=R1
w=1u
l=142u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -100 -400 0 0 {name=l8 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -100 80 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -330 0 0 {name=MPE
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -190 0 0 {name=MS
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l10 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 400 -190 0 0 {name=l11 sig_type=std_logic lab=start}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 -100 0 0 {name=MNE
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l12 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -330 0 0 {name=MDP
l=30u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=MDN
l=2u
w=4.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 0 {name=MNX
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -400 0 0 {name=l14 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 660 80 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -330 0 0 {name=l16 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l18 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 800 -240 2 0 {name=l19 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1160 80 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -160 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -100 0 0 {name=MOA
l=2u
w=23u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -260 2 0 {name=l22 sig_type=std_logic lab=ibias_amp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -100 0 0 {name=MOB
l=2u
w=23u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -260 2 0 {name=l23 sig_type=std_logic lab=ibias_buf}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 -100 0 0 {name=MOP
l=2u
w=2.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -260 2 0 {name=l24 sig_type=std_logic lab=ibias_pg}
C {sg13g2_pr/cap_cpara.sym} 0 340 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 310 2 0 {name=l25 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 0 370 2 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 340 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 160 310 2 0 {name=l27 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 160 370 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 340 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 320 310 2 0 {name=l29 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 320 370 2 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 340 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 480 310 2 0 {name=l31 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 480 370 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 340 0 0 {name=CW5 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 640 310 2 0 {name=l33 sig_type=std_logic lab=ibias_amp}
C {devices/lab_pin.sym} 640 370 2 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 340 0 0 {name=CW6 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 800 310 2 0 {name=l35 sig_type=std_logic lab=ibias_buf}
C {devices/lab_pin.sym} 800 370 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 340 0 0 {name=CW7 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 960 310 2 0 {name=l37 sig_type=std_logic lab=ibias_pg}
C {devices/lab_pin.sym} 960 370 2 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -200 2 0 {name=l39 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 380 -10 2 0 {name=l40 sig_type=std_logic lab=nr}
T {---- core: beta multiplier, K = 4 ----} -40 -460 0 0 0.3 0.3 {}
T {2 uA at 0.25 V overdrive,
long L for line rejection} -120 -260 0 0 0.2 0.2 {layer=8}
T {matched to MP1} 330 -260 0 0 0.2 0.2 {layer=8}
T {2 uA unit, about 0.15 V
overdrive, so outputs
comply from 0.4 V} -120 -60 0 0 0.2 0.2 {layer=8}
T {four units of MN1 (K = 4)} 330 -60 0 0 0.2 0.2 {layer=8}
T {about 37 kOhm: sets 2 uA
with gm(MN1) = 1/R} 340 40 0 0 0.2 0.2 {layer=8}
T {holds vbp at vin when off} 460 -290 0 0 0.2 0.2 {layer=8}
T {start-up device: pulls vbp
down hard while the core is dead} 460 -150 0 0 0.2 0.2 {layer=8}
T {holds vbn at vss
when off} -170 -60 0 0 0.2 0.2 {layer=8}
T {---- start-up ----} 660 -460 0 0 0.3 0.3 {}
T {weak pull-up, about 0.2 uA,
only while enabled} 740 -290 0 0 0.2 0.2 {layer=8}
T {one unit: outweighs MDP
ten to one once the core runs} 740 -60 0 0 0.2 0.2 {layer=8}
T {keeps MS off when off} 940 -60 0 0 0.2 0.2 {layer=8}
T {---- outputs: sinks from vbn ----} 1160 -460 0 0 0.3 0.3 {}
T {five units of MN1: 10 uA} 1280 -60 0 0 0.2 0.2 {layer=8}
T {five units of MN1: 10 uA} 1480 -60 0 0 0.2 0.2 {layer=8}
T {half a unit: 1 uA for
the power_good comparator} 1680 -60 0 0 0.2 0.2 {layer=8}
T {---- estimated wire loads ----} -40 240 0 0 0.3 0.3 {}
