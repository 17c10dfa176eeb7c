v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {error_amp.sch -------------------- error amplifier with PI network} -400 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=fb}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vref_soft}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=drive}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=gate}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=preset}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=ibias_amp}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=amp_en}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=amp_en_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB
l=2u
w=2u
ng=1
m=5
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=ibias_amp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ibias_amp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vin}
T {10 uA floor diode, 2 uA a unit} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=MT1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 380 30 0 1 {name=l6 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 340 0 0 0 {name=l7 sig_type=std_logic lab=ibias_amp}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=vin}
T {2 uA tail} 300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MT2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 740 30 0 1 {name=l10 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=ibias_amp}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vin}
T {2 uA tail} 660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=M1
l=2u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l14 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l15 sig_type=std_logic lab=vref_soft}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=tail1}
T {40 um2 for 1.5 mV offset sigma; body tied for headroom} 1020 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=M2
l=2u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l17 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l18 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l19 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l20 sig_type=std_logic lab=tail2}
T {40 um2, matched to M1} 1380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RDEG
w=0.5u
l=661.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l21 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l22 sig_type=std_logic lab=tail2}
T {340 kOhm degeneration sets Gm near 5 uS} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MN1
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 290 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 260 0 0 {name=l25 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 260 0 1 {name=l26 sig_type=std_logic lab=vss}
T {long L for output resistance} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 260 0 0 {name=MN2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 230 0 1 {name=l27 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 380 290 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 260 0 0 {name=l29 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 380 260 0 1 {name=l30 sig_type=std_logic lab=vss}
T {matched to MN1} 300 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 260 0 0 {name=CZ
model=cap_cmim
w=52.0u
l=52.0u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 230 0 1 {name=l31 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 720 290 0 1 {name=l32 sig_type=std_logic lab=zero}
T {4 pF PI integrator} 660 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 260 0 0 {name=RZ
w=0.5u
l=291.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1080 230 0 1 {name=l33 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1080 290 0 1 {name=l34 sig_type=std_logic lab=drive}
T {150 kOhm: zero near 260 kHz, Kp near 0.8} 1020 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 260 0 0 {name=MS1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l35 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1460 290 0 1 {name=l36 sig_type=std_logic lab=vref_ramp}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l37 sig_type=std_logic lab=amp_en}
C {devices/lab_pin.sym} 1460 260 0 1 {name=l38 sig_type=std_logic lab=vss}
T {reference switch, small for leakage} 1380 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 260 0 0 {name=RSS
w=0.5u
l=194.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l39 sig_type=std_logic lab=vref_ramp}
C {devices/lab_pin.sym} 1800 290 0 1 {name=l40 sig_type=std_logic lab=vref_soft}
T {100 kOhm with 5 pF: 0.55 us ramp} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CSS
model=cap_cmim
w=58.0u
l=58.0u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 490 0 1 {name=l41 sig_type=std_logic lab=vref_soft}
C {devices/lab_pin.sym} 0 550 0 1 {name=l42 sig_type=std_logic lab=vss}
T {5 pF soft-start} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 520 0 0 {name=MS2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 490 0 1 {name=l43 sig_type=std_logic lab=vref_soft}
C {devices/lab_pin.sym} 380 550 0 1 {name=l44 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 340 520 0 0 {name=l45 sig_type=std_logic lab=amp_en_b}
C {devices/lab_pin.sym} 380 520 0 1 {name=l46 sig_type=std_logic lab=vss}
T {soft-start C follows fb while off} 300 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 520 0 0 {name=MS3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 490 0 1 {name=l47 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 740 550 0 1 {name=l48 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 700 520 0 0 {name=l49 sig_type=std_logic lab=amp_en_b}
C {devices/lab_pin.sym} 740 520 0 1 {name=l50 sig_type=std_logic lab=vss}
T {preset to driver replica while off} 660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 520 0 0 {name=CW1
model=cparasitic
C=10f
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 490 0 1 {name=l51 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1080 550 0 1 {name=l52 sig_type=std_logic lab=vss}
T {drive wire} 1020 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 520 0 0 {name=CW2
model=cparasitic
C=10f
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 490 0 1 {name=l53 sig_type=std_logic lab=vref_soft}
C {devices/lab_pin.sym} 1440 550 0 1 {name=l54 sig_type=std_logic lab=vss}
T {ramp wire} 1380 580 0 0 0.2 0.2 {}
