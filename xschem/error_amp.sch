v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
error_amp.sch     error amplifier, PI network and clamp
==============================================================} -640 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -640 -260 2 0 {name=p1 lab=vin}
C {devices/iopin.sym} -640 -220 2 0 {name=p2 lab=vss}
C {devices/iopin.sym} -640 -180 2 0 {name=p3 lab=vref}
C {devices/iopin.sym} -640 -140 2 0 {name=p4 lab=fb}
C {devices/iopin.sym} -640 -100 2 0 {name=p5 lab=vref_soft}
C {devices/iopin.sym} -640 -60 2 0 {name=p6 lab=drive}
C {devices/iopin.sym} -640 -20 2 0 {name=p7 lab=zero}
C {devices/iopin.sym} -640 20 2 0 {name=p8 lab=gate}
C {devices/iopin.sym} -640 60 2 0 {name=p9 lab=preset}
C {devices/iopin.sym} -640 100 2 0 {name=p13 lab=boost}
C {devices/iopin.sym} -640 140 2 0 {name=p10 lab=ibias_amp}
C {devices/iopin.sym} -640 180 2 0 {name=p11 lab=amp_en}
C {devices/iopin.sym} -640 220 2 0 {name=p12 lab=amp_en_b}
N -200 -300 530 -300 {lab=vin}
N -200 140 640 140 {lab=vss}
N -100 -250 -100 -300 {lab=vin}
N -100 -220 -70 -220 {lab=vin}
N -70 -220 -70 -300 {lab=vin}
N -100 -190 -100 -160 {lab=ibias_amp}
N -100 -160 -160 -160 {lab=ibias_amp}
N -160 -160 -160 -220 {lab=ibias_amp}
N -160 -220 -140 -220 {lab=ibias_amp}
N -160 -160 -200 -160 {lab=ibias_amp}
N 200 -100 230 -100 {lab=boost}
N 230 -100 230 -160 {lab=boost}
N 500 -100 470 -100 {lab=boost}
N 470 -100 470 -160 {lab=boost}
N 200 -160 200 -130 {lab=boost}
N 500 -160 500 -130 {lab=boost}
N 200 -160 500 -160 {lab=boost}
N 350 -190 350 -160 {lab=boost}
N 350 -250 350 -300 {lab=vin}
N 350 -220 380 -220 {lab=vin}
N 380 -220 380 -300 {lab=vin}
N 310 -220 270 -220 {lab=ibias_amp}
N 160 -100 120 -100 {lab=vref_soft}
N 540 -100 580 -100 {lab=fb}
N 200 -70 200 30 {lab=mirror}
N 500 -70 500 30 {lab=drive}
N 200 0 280 0 {lab=mirror}
N 280 0 280 60 {lab=mirror}
N 240 60 460 60 {lab=mirror}
N 200 90 200 140 {lab=vss}
N 500 90 500 140 {lab=vss}
N 200 60 170 60 {lab=vss}
N 170 60 170 140 {lab=vss}
N 500 60 530 60 {lab=vss}
N 530 60 530 140 {lab=vss}
N 500 -20 680 -20 {lab=drive}
N 640 -20 640 0 {lab=drive}
N 640 60 640 140 {lab=vss}
N 1240 -300 1530 -300 {lab=vin}
N 900 -200 900 -240 {lab=drive}
N 900 -240 860 -240 {lab=drive}
N 900 -140 900 -90 {lab=zero}
N 860 -120 900 -120 {lab=zero}
N 1100 -90 1100 -120 {lab=zero}
N 1100 -120 900 -120 {lab=zero}
N 1100 -60 1070 -60 {lab=vss}
N 980 -120 980 -80 {lab=zero}
N 980 -20 980 0 {lab=vss}
N 1300 -250 1300 -300 {lab=vin}
N 1300 -220 1330 -220 {lab=vin}
N 1330 -220 1330 -300 {lab=vin}
N 1260 -220 1220 -220 {lab=ibias_amp}
N 1300 -190 1300 -90 {lab=zbias}
N 1260 -60 1240 -60 {lab=zbias}
N 1240 -60 1240 -110 {lab=zbias}
N 1240 -110 1300 -110 {lab=zbias}
N 1140 -60 1200 -60 {lab=zbias}
N 1200 -60 1200 -110 {lab=zbias}
N 1200 -110 1240 -110 {lab=zbias}
N 1300 -60 1330 -60 {lab=vss}
N 1330 -60 1330 0 {lab=vss}
N 1500 -250 1500 -300 {lab=vin}
N 1500 -220 1530 -220 {lab=vin}
N 1530 -220 1530 -300 {lab=vin}
N 1500 -190 1500 -140 {lab=zbias}
N 1500 -140 1300 -140 {lab=zbias}
N 1460 -220 1420 -220 {lab=gate}
N 1420 -220 1420 40 {lab=gate}
N 900 -30 900 40 {lab=gate}
N 900 40 1600 40 {lab=gate}
N 1100 -30 1100 40 {lab=gate}
N 1300 -30 1300 40 {lab=gate}
N 920 220 1030 220 {lab=vin}
N 920 560 1400 560 {lab=vss}
N 1000 270 1000 220 {lab=vin}
N 1000 300 1030 300 {lab=vin}
N 1030 300 1030 220 {lab=vin}
N 960 300 920 300 {lab=ibias_amp}
N 1000 330 1000 450 {lab=clamp_top}
N 960 480 940 480 {lab=clamp_top}
N 940 480 940 400 {lab=clamp_top}
N 940 400 1000 400 {lab=clamp_top}
N 1000 510 1000 560 {lab=vss}
N 1000 480 1030 480 {lab=vss}
N 1030 480 1030 560 {lab=vss}
N 1000 340 1230 340 {lab=clamp_top}
N 1200 350 1200 340 {lab=clamp_top}
N 1200 380 1230 380 {lab=clamp_top}
N 1230 380 1230 340 {lab=clamp_top}
N 1200 410 1200 470 {lab=clamp_gate}
N 1160 380 1140 380 {lab=clamp_gate}
N 1140 380 1140 440 {lab=clamp_gate}
N 1140 440 1200 440 {lab=clamp_gate}
N 1160 500 1100 500 {lab=clamp_top}
N 1100 500 1100 340 {lab=clamp_top}
N 1200 530 1200 560 {lab=vss}
N 1200 500 1230 500 {lab=vss}
N 1230 500 1230 560 {lab=vss}
N 1200 420 1360 420 {lab=clamp_gate}
N 1400 450 1400 560 {lab=vss}
N 1400 390 1400 330 {lab=drive}
N 1400 330 1460 330 {lab=drive}
N 1400 420 1430 420 {lab=drive}
N 1430 420 1430 360 {lab=drive}
N 1430 360 1400 360 {lab=drive}
N -420 600 -40 600 {lab=vss}
N -360 350 -360 320 {lab=vref}
N -320 380 -280 380 {lab=amp_en}
N -360 380 -390 380 {lab=vss}
N -390 380 -390 600 {lab=vss}
N -360 410 -360 440 {lab=vref_ramp}
N -360 440 -270 440 {lab=vref_ramp}
N -210 440 140 440 {lab=vref_soft}
N -120 440 -120 480 {lab=vref_soft}
N -120 540 -120 600 {lab=vss}
N -40 440 -40 480 {lab=vref_soft}
N -40 540 -40 600 {lab=vss}
N 60 440 60 400 {lab=vref_soft}
N 140 470 140 440 {lab=vref_soft}
N 100 500 60 500 {lab=amp_en_b}
N 140 530 140 570 {lab=fb}
N 140 500 170 500 {lab=vss}
N 440 470 440 430 {lab=drive}
N 400 500 360 500 {lab=amp_en_b}
N 440 530 440 570 {lab=preset}
N 440 500 470 500 {lab=vss}
T {bias floor} -200 -380 0 0 0.3 0.3 {}
T {input pair and mirror} 120 -380 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} -200 -300 0 0 {name=l1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -200 140 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -220 0 0 {name=MB
l=2u
w=2u
ng=1
m=5
model=sg13_hv_pmos
spiceprefix=X
}
T {10 uA floor diode,
2 uA a unit} -250 -260 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} -200 -160 0 0 {name=l3 sig_type=std_logic lab=ibias_amp}
C {sg13g2_pr/sg13_hv_pmos.sym} 330 -220 0 0 {name=MT
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {4 uA floor of the
adaptive tail} 390 -260 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 270 -220 0 0 {name=l4 sig_type=std_logic lab=ibias_amp}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -100 0 0 {name=M1
l=2u
w=40u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {80 um2 sets the
offset, no degeneration,
body on the tail
for headroom} 250 -125 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -100 0 1 {name=M2
l=2u
w=40u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {matched to M1} 560 -60 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 420 -160 0 0 {name=l5 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l7 sig_type=std_logic lab=vref_soft}
C {devices/lab_pin.sym} 580 -100 2 0 {name=l8 sig_type=std_logic lab=fb}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 60 0 1 {name=MN1
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {32 um2, below
the pair's offset} 230 80 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 60 0 0 {name=MN2
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {matched to MN1} 540 80 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 280 0 0 0 {name=l9 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 680 -20 2 0 {name=l10 sig_type=std_logic lab=drive}
C {sg13g2_pr/cap_cpara.sym} 640 30 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
T {drive route} 650 20 0 0 0.2 0.2 {layer=8}
T {PI network and zero element} 860 -380 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1240 -300 0 0 {name=l11 sig_type=std_logic lab=vin}
C {sg13g2_pr/cap_cmim.sym} 900 -170 0 0 {name=CZ
model=cap_cmim
w=21u
l=21u
m=1
spiceprefix=X}
T {0.66 pF integrator} 760 -180 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 860 -240 0 0 {name=l12 sig_type=std_logic lab=drive}
C {sg13g2_pr/rppd.sym} 900 -60 0 0 {name=RZ
w=0.5u
l=73u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {38 kOhm: zero
at light load} 760 -60 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 860 -120 0 0 {name=l13 sig_type=std_logic lab=zero}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -60 0 1 {name=MZ
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {triode, Vgs copied from MZD:
lowers Rz with load} 1000 70 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1070 -60 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 -50 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
T {zero route} 930 -30 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 980 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -220 0 0 {name=MZF
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {2 uA floor} 1140 -260 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1220 -220 0 0 {name=l16 sig_type=std_logic lab=ibias_amp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -60 0 0 {name=MZD
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {diode on the gate,
floor plus replica current} 1350 -90 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 1300 -150 0 0 {name=l17 sig_type=std_logic lab=zbias}
C {devices/lab_pin.sym} 1330 0 2 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -220 0 0 {name=MRP
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {1:1000 pass replica} 1540 -260 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1600 40 2 0 {name=l19 sig_type=std_logic lab=gate}
T {anti-windup clamp} 900 150 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 920 220 0 0 {name=l20 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 920 560 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 300 0 0 {name=MCF
l=2u
w=2u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
T {4 uA} 1040 270 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 920 300 0 0 {name=l22 sig_type=std_logic lab=ibias_amp}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 480 0 0 {name=MCR
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {driver replica,
ceiling near 64 mA
of pass current} 790 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 380 0 0 {name=MCLD
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {level shift
for MCL} 1250 355 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 1100 340 0 0 {name=l23 sig_type=std_logic lab=clamp_top}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 500 0 0 {name=MCS
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {matched
to MCR} 1250 490 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 420 0 0 {name=MCL
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {holds drive
below clamp_top} 1450 400 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 1300 420 0 0 {name=l24 sig_type=std_logic lab=clamp_gate}
C {devices/lab_pin.sym} 1460 330 2 0 {name=l25 sig_type=std_logic lab=drive}
T {soft-start and preset} -420 250 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} -420 600 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -340 380 0 1 {name=MS1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {reference switch,
small for leakage} -560 360 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} -360 320 0 0 {name=l27 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -280 380 2 0 {name=l28 sig_type=std_logic lab=amp_en}
C {sg13g2_pr/rppd.sym} -240 440 3 0 {name=RSS
w=0.5u
l=136.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {70 kOhm with 5 pF: 0.35 us
ramp, whose tail ends the
wake-up of a low-edge part} -290 460 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} -300 440 0 0 {name=l29 sig_type=std_logic lab=vref_ramp}
C {sg13g2_pr/cap_cmim.sym} -120 510 0 0 {name=CSS
model=cap_cmim
w=58u
l=58u
m=1
spiceprefix=X}
T {5 pF soft-start} -110 560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} -40 510 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
T {vref_soft
route} -30 490 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 60 400 2 0 {name=l30 sig_type=std_logic lab=vref_soft}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 500 0 0 {name=MS2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {ramp starts from fb} 170 440 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 60 500 0 0 {name=l31 sig_type=std_logic lab=amp_en_b}
C {devices/lab_pin.sym} 140 570 2 0 {name=l32 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 170 500 2 0 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 500 0 0 {name=MS3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {drive preset to
driver replica} 480 440 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 440 430 2 0 {name=l34 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 360 500 0 0 {name=l35 sig_type=std_logic lab=amp_en_b}
C {devices/lab_pin.sym} 440 570 2 0 {name=l36 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 470 500 2 0 {name=l37 sig_type=std_logic lab=vss}
