v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate_buffer.sch --------------- gate driver, diode slice and boost} -400 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=gate}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=drive}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=preset}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=fb}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vref_soft}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=ibias_buf}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=amp_en}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=full_drive}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB
l=2u
w=2u
ng=1
m=5
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=ibias_buf}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ibias_buf}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vin}
T {10 uA floor diode} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=MF
l=2u
w=2u
ng=1
m=10
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 380 30 0 1 {name=l6 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 340 0 0 0 {name=l7 sig_type=std_logic lab=ibias_buf}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=vin}
T {20 uA floor on the gate} 300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MR
l=2u
w=2u
ng=1
m=5
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 740 30 0 1 {name=l10 sig_type=std_logic lab=limit_ref}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=ibias_buf}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vin}
T {10 uA limiter reference} 660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MLD
l=0.45u
w=1u
ng=1
m=15
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=limit_ref}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l15 sig_type=std_logic lab=limit_ref}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {0.67 uA a unit} 1020 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=ML
l=0.45u
w=1u
ng=1
m=600
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l17 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l19 sig_type=std_logic lab=limit_ref}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {400 uA: pass bound near 30 mA while full_drive is low} 1380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MSW
l=0.45u
w=100u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l21 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l23 sig_type=std_logic lab=full_drive}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {releases the bound, 30 mV at 0.5 mA} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MD
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 290 0 1 {name=l26 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} -20 260 0 0 {name=l27 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {driver, 220 uA at 20 mA} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 260 0 0 {name=MDS
l=0.4u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 230 0 1 {name=l29 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 380 290 0 1 {name=l30 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 340 260 0 0 {name=l31 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 380 260 0 1 {name=l32 sig_type=std_logic lab=vin}
T {1:100 slice of the pass device} 300 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 260 0 0 {name=MPS
l=2u
w=2u
ng=1
m=5
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 230 0 1 {name=l33 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 740 290 0 1 {name=l34 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 700 260 0 0 {name=l35 sig_type=std_logic lab=ibias_buf}
C {devices/lab_pin.sym} 740 260 0 1 {name=l36 sig_type=std_logic lab=vin}
T {10 uA into the replica} 660 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 260 0 0 {name=MPR
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l37 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 1100 290 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l39 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 1100 260 0 1 {name=l40 sig_type=std_logic lab=vss}
T {1:4 driver replica, preset 2x floor} 1020 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 260 0 0 {name=MPU
l=0.4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l41 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1460 290 0 1 {name=l42 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l43 sig_type=std_logic lab=amp_en}
C {devices/lab_pin.sym} 1460 260 0 1 {name=l44 sig_type=std_logic lab=vin}
T {pulls the gate to vin while off} 1380 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 260 0 0 {name=MBT
l=2u
w=2u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l45 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l46 sig_type=std_logic lab=boost_tail}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l47 sig_type=std_logic lab=ibias_buf}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l48 sig_type=std_logic lab=vin}
T {8 uA boost tail} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MB1
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 490 0 1 {name=l49 sig_type=std_logic lab=boost_tail}
C {devices/lab_pin.sym} 20 550 0 1 {name=l50 sig_type=std_logic lab=droop}
C {devices/lab_pin.sym} -20 520 0 0 {name=l51 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 20 520 0 1 {name=l52 sig_type=std_logic lab=boost_tail}
T {boost pair} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 520 0 0 {name=MB2
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 490 0 1 {name=l53 sig_type=std_logic lab=boost_tail}
C {devices/lab_pin.sym} 380 550 0 1 {name=l54 sig_type=std_logic lab=rise}
C {devices/lab_pin.sym} 340 520 0 0 {name=l55 sig_type=std_logic lab=vref_soft}
C {devices/lab_pin.sym} 380 520 0 1 {name=l56 sig_type=std_logic lab=boost_tail}
T {boost pair} 300 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 520 0 0 {name=MTH1
l=0.45u
w=1u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 490 0 1 {name=l57 sig_type=std_logic lab=droop}
C {devices/lab_pin.sym} 740 550 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 520 0 0 {name=l59 sig_type=std_logic lab=limit_ref}
C {devices/lab_pin.sym} 740 520 0 1 {name=l60 sig_type=std_logic lab=vss}
T {5.3 uA: 25 mV dead zone on fb} 660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 520 0 0 {name=MTH2
l=0.45u
w=1u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 490 0 1 {name=l61 sig_type=std_logic lab=rise}
C {devices/lab_pin.sym} 1100 550 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l63 sig_type=std_logic lab=limit_ref}
C {devices/lab_pin.sym} 1100 520 0 1 {name=l64 sig_type=std_logic lab=vss}
T {5.3 uA threshold} 1020 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 520 0 0 {name=MDD1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 490 0 1 {name=l65 sig_type=std_logic lab=droop}
C {devices/lab_pin.sym} 1460 550 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l67 sig_type=std_logic lab=droop}
C {devices/lab_pin.sym} 1460 520 0 1 {name=l68 sig_type=std_logic lab=vss}
T {excess current diode} 1380 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 520 0 0 {name=MBO1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l69 sig_type=std_logic lab=boost_up}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l71 sig_type=std_logic lab=droop}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l72 sig_type=std_logic lab=vss}
T {droop excess 1:1} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MPD1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 750 0 1 {name=l73 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 810 0 1 {name=l74 sig_type=std_logic lab=boost_up}
C {devices/lab_pin.sym} -20 780 0 0 {name=l75 sig_type=std_logic lab=boost_up}
C {devices/lab_pin.sym} 20 780 0 1 {name=l76 sig_type=std_logic lab=vin}
T {small for speed} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 780 0 0 {name=MPO1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 750 0 1 {name=l77 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 380 810 0 1 {name=l78 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 340 780 0 0 {name=l79 sig_type=std_logic lab=boost_up}
C {devices/lab_pin.sym} 380 780 0 1 {name=l80 sig_type=std_logic lab=vin}
T {droop boost into drive} 300 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 780 0 0 {name=MDD2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 750 0 1 {name=l81 sig_type=std_logic lab=rise}
C {devices/lab_pin.sym} 740 810 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 780 0 0 {name=l83 sig_type=std_logic lab=rise}
C {devices/lab_pin.sym} 740 780 0 1 {name=l84 sig_type=std_logic lab=vss}
T {excess current diode} 660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 780 0 0 {name=MBO2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 750 0 1 {name=l85 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1100 810 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l87 sig_type=std_logic lab=rise}
C {devices/lab_pin.sym} 1100 780 0 1 {name=l88 sig_type=std_logic lab=vss}
T {overshoot boost out of drive} 1020 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 780 0 0 {name=CW1
model=cparasitic
C=30f
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 750 0 1 {name=l89 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1440 810 0 1 {name=l90 sig_type=std_logic lab=vss}
T {gate wire in the buffer} 1380 840 0 0 0.2 0.2 {}
