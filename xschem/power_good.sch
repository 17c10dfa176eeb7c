v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
power_good.sch    output under-voltage detector with hysteresis
==============================================================} -1400 -1140 0 0 0.4 0.4 {}
N -1400 -1020 -1320 -1020 {}
N -1400 -990 -1320 -990 {}
N -1400 -960 -1320 -960 {}
N -1400 -930 -1320 -930 {}
N -1400 -900 -1320 -900 {}
N -1400 -870 -1320 -870 {}
N -1400 -840 -1320 -840 {}
N -1400 -810 -1320 -810 {}
N -1400 -780 -1320 -780 {}
N -1300 -410 -1300 -390 {}
N -1300 -330 -1300 -310 {}
N -1300 -250 -1300 -230 {}
N -1300 -170 -1300 -150 {}
N -1300 -90 -1300 -70 {}
N -1300 -10 -1300 10 {}
N -1300 70 -1300 90 {}
N -1300 150 -1300 170 {}
N -1200 150 -1200 170 {}
N -1200 70 -1200 90 {}
N -1200 -10 -1200 10 {}
N -1200 -90 -1200 -70 {}
N -1200 -170 -1200 -150 {}
N -1200 -250 -1200 -230 {}
N -1300 230 -1300 260 {}
N -1300 260 -1200 260 {}
N -1200 230 -1200 260 {}
N -1380 -520 -1300 -520 {}
N -1300 -520 -1300 -470 {}
N -1000 -410 -1000 -400 {}
N -1000 -400 -1000 -390 {}
N -1000 -330 -1000 -310 {}
N -1000 -250 -1000 -230 {}
N -1000 -170 -1000 -150 {}
N -1000 -90 -1000 -70 {}
N -1000 -10 -1000 10 {}
N -1000 150 -1000 170 {}
N -1100 70 -1100 90 {}
N -1100 -10 -1100 10 {}
N -1100 -90 -1100 -70 {}
N -1100 -170 -1100 -150 {}
N -1100 -250 -1100 -230 {}
N -1100 -330 -1100 -310 {}
N -1000 230 -1000 260 {}
N -1100 260 -1000 260 {}
N -1100 230 -1100 260 {}
N -1100 -500 -1100 -390 {}
N -1200 -560 -1200 -310 {}
N -1200 -560 -1000 -560 {}
N -1000 -560 -740 -560 {}
N -1000 -560 -1000 -470 {}
N -740 -560 -740 -450 {}
N -740 -390 -740 -300 {}
N -740 -300 -740 -190 {}
N -1000 -400 -860 -400 {}
N -860 -400 -860 -100 {}
N -860 -100 -740 -100 {}
N -740 -130 -740 -100 {}
N -740 -420 -720 -420 {}
N -720 -420 -720 -370 {}
N -740 -300 -640 -300 {}
N -140 -500 -100 -500 {}
N -100 -500 -80 -500 {}
N -80 -500 20 -500 {}
N 20 -500 40 -500 {}
N 40 -500 280 -500 {}
N 280 -500 300 -500 {}
N 300 -500 640 -500 {}
N 640 -500 660 -500 {}
N 660 -500 740 -500 {}
N -100 -500 -100 -450 {}
N 40 -500 40 -450 {}
N 280 -500 280 -450 {}
N -100 -420 -80 -420 {}
N -80 -500 -80 -420 {}
N 20 -420 40 -420 {}
N 20 -500 20 -420 {}
N 280 -420 300 -420 {}
N 300 -500 300 -420 {}
N 80 -420 160 -420 {}
N 160 -420 240 -420 {}
N 40 -390 40 -370 {}
N 40 -370 160 -370 {}
N 160 -420 160 -370 {}
N -100 -390 -100 -370 {}
N -100 -370 40 -370 {}
N 160 -370 160 -350 {}
N 100 -350 160 -350 {}
N 200 -310 200 -290 {}
N 200 -310 220 -310 {}
N 220 -310 280 -310 {}
N 280 -310 340 -310 {}
N 340 -310 360 -310 {}
N 360 -310 360 -290 {}
N 280 -390 280 -310 {}
N 200 -260 220 -260 {}
N 220 -310 220 -260 {}
N 340 -260 360 -260 {}
N 340 -310 340 -260 {}
N 120 -260 160 -260 {}
N 400 -260 440 -260 {}
N 200 -80 200 -40 {}
N 360 -90 360 -40 {}
N 240 -10 280 -10 {}
N 280 -10 320 -10 {}
N 200 -80 280 -80 {}
N 280 -80 280 -10 {}
N 200 20 200 80 {}
N 360 20 360 80 {}
N 180 -10 200 -10 {}
N 180 -10 180 80 {}
N 360 -10 380 -10 {}
N 380 -10 380 80 {}
N 640 -500 640 -290 {}
N 640 -260 660 -260 {}
N 660 -500 660 -260 {}
N 640 -230 640 -90 {}
N 640 -90 640 -40 {}
N 640 20 640 80 {}
N 640 -10 660 -10 {}
N 660 -10 660 80 {}
N 640 -90 780 -90 {}
N 780 -90 780 -40 {}
N 780 20 780 80 {}
N 780 -10 800 -10 {}
N 800 -10 800 80 {}
N 100 80 180 80 {}
N 180 80 200 80 {}
N 200 80 360 80 {}
N 360 80 380 80 {}
N 640 80 660 80 {}
N 660 80 780 80 {}
N 780 80 800 80 {}
N 800 80 940 80 {}
N 940 80 960 80 {}
N 960 80 1000 80 {}
N 780 -90 820 -90 {}
N 820 -90 880 -90 {}
N 880 -260 900 -260 {}
N 880 -260 880 -90 {}
N 880 -90 880 -10 {}
N 880 -10 900 -10 {}
N 940 -230 940 -90 {}
N 940 -90 940 -40 {}
N 940 -500 940 -290 {}
N 740 -500 940 -500 {}
N 940 -500 960 -500 {}
N 960 -500 980 -500 {}
N 940 -260 960 -260 {}
N 960 -500 960 -260 {}
N 940 20 940 80 {}
N 940 -10 960 -10 {}
N 960 -10 960 80 {}
N 940 -90 1020 -90 {}
N 1020 -260 1020 -90 {}
N 1020 -90 1020 -10 {}
N 1060 -230 1060 -90 {}
N 1060 -90 1060 -40 {}
N 1060 -500 1060 -290 {}
N 980 -500 1060 -500 {}
N 1060 -500 1080 -500 {}
N 1080 -500 1100 -500 {}
N 1060 -260 1080 -260 {}
N 1080 -500 1080 -260 {}
N 1060 20 1060 80 {}
N 1000 80 1060 80 {}
N 1060 80 1080 80 {}
N 1080 80 1100 80 {}
N 1060 -10 1080 -10 {}
N 1080 -10 1080 80 {}
N 1060 -90 1120 -90 {}
N 820 -240 820 -90 {}
N 1260 -340 1340 -340 {}
N 1340 -340 1360 -340 {}
N 1360 -340 1500 -340 {}
N 1500 -340 1520 -340 {}
N 1520 -340 1540 -340 {}
N 1260 80 1340 80 {}
N 1340 80 1360 80 {}
N 1360 80 1500 80 {}
N 1500 80 1520 80 {}
N 1520 80 1540 80 {}
N 1340 -340 1340 -290 {}
N 1340 -260 1360 -260 {}
N 1360 -340 1360 -260 {}
N 1340 20 1340 80 {}
N 1340 -10 1360 -10 {}
N 1360 -10 1360 80 {}
N 1340 -230 1340 -90 {}
N 1340 -90 1340 -40 {}
N 1300 -260 1300 -90 {}
N 1300 -90 1300 -10 {}
N 1500 -340 1500 -290 {}
N 1500 -260 1520 -260 {}
N 1520 -340 1520 -260 {}
N 1500 20 1500 80 {}
N 1500 -10 1520 -10 {}
N 1520 -10 1520 80 {}
N 1500 -230 1500 -90 {}
N 1500 -90 1500 -40 {}
N 1460 -260 1460 -90 {}
N 1460 -90 1460 -10 {}
N 1240 -90 1300 -90 {}
N 1340 -90 1460 -90 {}
N 1500 -90 1580 -90 {}
C {devices/iopin.sym} -1400 -1020 0 0 {name=p1 lab=vin}
C {devices/lab_pin.sym} -1320 -1020 2 0 {name=l1 sig_type=std_logic lab=vin}
C {devices/iopin.sym} -1400 -990 0 0 {name=p2 lab=vss}
C {devices/lab_pin.sym} -1320 -990 2 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -1400 -960 0 0 {name=p3 lab=vddl}
C {devices/lab_pin.sym} -1320 -960 2 0 {name=l3 sig_type=std_logic lab=vddl}
C {devices/ipin.sym} -1400 -930 0 0 {name=p4 lab=vref}
C {devices/lab_pin.sym} -1320 -930 2 0 {name=l4 sig_type=std_logic lab=vref}
C {devices/ipin.sym} -1400 -900 0 0 {name=p5 lab=vout}
C {devices/lab_pin.sym} -1320 -900 2 0 {name=l5 sig_type=std_logic lab=vout}
C {devices/ipin.sym} -1400 -870 0 0 {name=p6 lab=en}
C {devices/lab_pin.sym} -1320 -870 2 0 {name=l6 sig_type=std_logic lab=en}
C {devices/ipin.sym} -1400 -840 0 0 {name=p7 lab=en_b}
C {devices/lab_pin.sym} -1320 -840 2 0 {name=l7 sig_type=std_logic lab=en_b}
C {devices/iopin.sym} -1400 -810 0 0 {name=p8 lab=ibias}
C {devices/lab_pin.sym} -1320 -810 2 0 {name=l8 sig_type=std_logic lab=ibias}
C {devices/opin.sym} -1400 -780 0 0 {name=p9 lab=power_good}
C {devices/lab_pin.sym} -1320 -780 2 0 {name=l9 sig_type=std_logic lab=power_good}
C {sg13g2_pr/rppd.sym} -1300 -440 0 0 {name=RT1
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1300 -360 0 0 {name=RT2
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1300 -280 0 0 {name=RT3
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1300 -200 0 0 {name=RT4
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1300 -120 0 0 {name=RT5
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1300 -40 0 0 {name=RT6
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1300 40 0 0 {name=RT7
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1300 120 0 0 {name=RT8
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1300 200 0 0 {name=RT9
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1200 200 0 0 {name=RT10
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1200 120 0 0 {name=RT11
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1200 40 0 0 {name=RT12
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1200 -40 0 0 {name=RT13
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1200 -120 0 0 {name=RT14
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1200 -200 0 0 {name=RT15
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1200 -280 0 0 {name=RF
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=8
}
C {devices/lab_pin.sym} -1380 -520 0 0 {name=l10 sig_type=std_logic lab=vout}
C {sg13g2_pr/rppd.sym} -1000 -440 0 0 {name=RH
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=52
}
C {sg13g2_pr/rppd.sym} -1000 -360 0 0 {name=RB1
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1000 -280 0 0 {name=RB2
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1000 -200 0 0 {name=RB3
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1000 -120 0 0 {name=RB4
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1000 -40 0 0 {name=RB5
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1000 40 0 0 {name=RB6
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1000 120 0 0 {name=RB7
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1000 200 0 0 {name=RB8
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1100 200 0 0 {name=RB9
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1100 120 0 0 {name=RB10
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1100 40 0 0 {name=RB11
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1100 -40 0 0 {name=RB12
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1100 -120 0 0 {name=RB13
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1100 -200 0 0 {name=RB14
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1100 -280 0 0 {name=RB15
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1100 -360 0 0 {name=RB16
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -1100 -500 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -760 -420 0 0 {name=MSA
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -740 -160 0 0 {name=RS
w=0.5u
l=96u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -720 -370 2 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -780 -420 0 0 {name=l13 sig_type=std_logic lab=good_sw}
C {devices/lab_pin.sym} -640 -300 2 0 {name=l14 sig_type=std_logic lab=sense}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -420 0 0 {name=MPE
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -420 0 1 {name=MPB
l=4u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -420 0 0 {name=MPT
l=4u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -140 -500 0 0 {name=l15 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -140 -420 0 0 {name=l16 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 100 -350 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -260 0 0 {name=MP1
l=5u
w=160u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -260 0 1 {name=MP2
l=5u
w=160u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -260 0 0 {name=l18 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 440 -260 2 0 {name=l19 sig_type=std_logic lab=sense}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -10 0 1 {name=MN1
l=25u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -10 0 0 {name=MN2
l=25u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -260 0 0 {name=MPL
l=4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -10 0 0 {name=MN3
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -260 0 0 {name=l20 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -10 0 0 {name=MNO
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -10 0 0 {name=l21 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 100 80 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -260 0 0 {name=MPI
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -10 0 0 {name=MNI
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -260 0 0 {name=MPI2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -10 0 0 {name=MNI2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -90 2 0 {name=l23 sig_type=std_logic lab=good_sw}
C {devices/lab_pin.sym} 820 -240 2 0 {name=l24 sig_type=std_logic lab=good_hv}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -260 0 0 {name=MPD1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -10 0 0 {name=MND1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -260 0 0 {name=MPD2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -10 0 0 {name=MND2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -340 0 0 {name=l25 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 1260 80 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 -90 0 0 {name=l27 sig_type=std_logic lab=good_sw}
C {devices/lab_pin.sym} 1580 -90 2 0 {name=l28 sig_type=std_logic lab=power_good}
C {sg13g2_pr/cap_cpara.sym} -100 260 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} -100 230 2 0 {name=l29 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} -100 290 2 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 60 260 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 60 230 2 0 {name=l31 sig_type=std_logic lab=good_hv}
C {devices/lab_pin.sym} 60 290 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 220 260 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 220 230 2 0 {name=l33 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 290 2 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 380 260 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 380 230 2 0 {name=l35 sig_type=std_logic lab=power_good}
C {devices/lab_pin.sym} 380 290 2 0 {name=l36 sig_type=std_logic lab=vss}
T {---- divider: 15 + 1/8 + 1/52 + 16 units of 10 kOhm ----} -1360 -640 0 0 0.3 0.3 {}
T {RF: 8 units
in parallel} -1180 -260 0 0 0.2 0.2 {layer=8}
T {RH: 52 units in parallel} -980 -480 0 0 0.2 0.2 {layer=8}
T {equal units, so both thresholds are resistor ratios (31.144 units in all):
rising 0.6 V x 31.144/16 = 1.1679 V, falling 0.6 V x 31.144/16.019 = 1.1665 V;
3.9 uA from vout; unit as in the feedback divider} -1360 300 0 0 0.2 0.2 {layer=8}
T {---- hysteresis: tap select ----} -820 -640 0 0 0.3 0.3 {}
T {on while good: the upper
tap sets the falling threshold;
1 um: less channel charge
kicked into sense on a switch} -720 -380 0 0 0.2 0.2 {layer=8}
T {about 50 kOhm: holds sense on the
lower tap while MSA is off, and never
lets it float while MSA switches} -720 -140 0 0 0.2 0.2 {layer=8}
T {gate inputs only: no current
flows through MSA or RS} -700 -40 0 0 0.2 0.2 {layer=8}
T {---- comparator: PMOS pair, NMOS mirror, second stage ----} -140 -640 0 0 0.3 0.3 {}
T {holds ibias at vin
while off} -280 -380 0 0 0.2 0.2 {layer=8}
T {takes the 1 uA sink,
weak inversion for
tail headroom at 1.6 V} 50 -380 0 0 0.2 0.2 {layer=8}
T {tail, 3 uA} 290 -380 0 0 0.2 0.2 {layer=8}
T {pair: 800 um2 each for
sigma(dVt) 0.22 mV;
well on the tail} -10 -220 0 0 0.2 0.2 {layer=8}
T {matched to MP1} 410 -220 0 0 0.2 0.2 {layer=8}
T {offset share goes as 1/L;
W/L keeps the pair
saturated at ff, 105 C} 20 -70 0 0 0.2 0.2 {layer=8}
T {matched to MN1} 370 30 0 0 0.2 0.2 {layer=8}
T {0.5 uA: a weak load lets
MN3 trip with the first
stage output still low} 650 -220 0 0 0.2 0.2 {layer=8}
T {trips near 0.5 V, so the
first stage swings little;
MN2 stays saturated} 650 30 0 0 0.2 0.2 {layer=8}
T {low while off} 790 -80 0 0 0.2 0.2 {layer=8}
T {rail-to-rail tap select on vin} 890 60 0 0 0.2 0.2 {layer=8}
T {---- down shifter to vddl ----} 1260 -640 0 0 0.3 0.3 {}
T {hv gates take the vin-level input;
both stages draw no static current} 1260 70 0 0 0.2 0.2 {layer=8}
T {---- estimated wire loads ----} -140 160 0 0 0.3 0.3 {}
N 200 -230 200 -170 {}
N 200 -110 200 -80 {}
N 360 -230 360 -170 {}
N 360 -110 360 -90 {}
N 200 -140 220 -140 {}
N 220 -140 220 -170 {}
N 220 -170 200 -170 {}
N 360 -140 340 -140 {}
N 340 -140 340 -170 {}
N 340 -170 360 -170 {}
N 120 -140 160 -140 {}
N 400 -140 440 -140 {}
N 360 -90 520 -90 {}
N 520 -90 540 -90 {}
N 540 -90 580 -90 {}
N 580 -90 580 -10 {}
N 580 -10 600 -10 {}
N 520 -30 520 80 {}
N 520 -60 540 -60 {}
N 540 -60 540 -90 {}
N 440 -60 480 -60 {}
N 380 80 520 80 {}
N 520 80 640 80 {}
N -1000 70 -1000 80 {}
N -1000 80 -1000 90 {}
N -1000 80 -960 80 {}
N -1100 150 -1100 160 {}
N -1100 160 -1100 170 {}
N -1100 160 -1060 160 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -140 0 0 {name=MC1
l=1u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -140 0 1 {name=MC2
l=1u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -60 0 0 {name=MK
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -140 0 0 {name=l37 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 440 -140 2 0 {name=l38 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 440 -60 0 0 {name=l39 sig_type=std_logic lab=clamp_ref}
C {devices/lab_pin.sym} -960 80 2 0 {name=l40 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} -1060 160 2 0 {name=l41 sig_type=std_logic lab=clamp_ref}
T {cascode: holds the pair drain
at casc + Vsg, so the output
node is free of its 160 um drain;
10/1 um: drain small against
MP2's, Vsg low enough to leave
the pair 0.2 V at ss, 1.6 V, -20 C} -170 -165 0 0 0.2 0.2 {layer=8}
T {matched to MC1} 420 -190 0 0 0.2 0.2 {layer=8}
T {clamp: 1/1 um, a weak device
on the 7/16 tap; stops the output below
the cascode source, so MP2
never enters triode and sense
never sees its full gate} 560 -160 0 0 0.2 0.2 {layer=8}
T {casc: 10/16 of sense} -940 100 0 0 0.2 0.2 {layer=8}
T {clamp_ref: 7/16 of sense} -1040 180 0 0 0.2 0.2 {layer=8}
