v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider.sch --------------------- rppd feedback divider of ratio 2} -400 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vout}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RU1
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=upper1}
T {10 kOhm unit, 6 a leg, 1 um wide for matching} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=RU2
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l3 sig_type=std_logic lab=upper1}
C {devices/lab_pin.sym} 360 30 0 1 {name=l4 sig_type=std_logic lab=upper2}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RU3
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=upper2}
C {devices/lab_pin.sym} 720 30 0 1 {name=l6 sig_type=std_logic lab=upper3}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=RU4
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1080 -30 0 1 {name=l7 sig_type=std_logic lab=upper3}
C {devices/lab_pin.sym} 1080 30 0 1 {name=l8 sig_type=std_logic lab=upper4}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=RU5
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1440 -30 0 1 {name=l9 sig_type=std_logic lab=upper4}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l10 sig_type=std_logic lab=upper5}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RU6
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l11 sig_type=std_logic lab=upper5}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l12 sig_type=std_logic lab=fb}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RL1
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 230 0 1 {name=l13 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 0 290 0 1 {name=l14 sig_type=std_logic lab=lower1}
T {10 kOhm unit} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 260 0 0 {name=RL2
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 360 230 0 1 {name=l15 sig_type=std_logic lab=lower1}
C {devices/lab_pin.sym} 360 290 0 1 {name=l16 sig_type=std_logic lab=lower2}
C {sg13g2_pr/rppd.sym} 720 260 0 0 {name=RL3
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 230 0 1 {name=l17 sig_type=std_logic lab=lower2}
C {devices/lab_pin.sym} 720 290 0 1 {name=l18 sig_type=std_logic lab=lower3}
C {sg13g2_pr/rppd.sym} 1080 260 0 0 {name=RL4
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1080 230 0 1 {name=l19 sig_type=std_logic lab=lower3}
C {devices/lab_pin.sym} 1080 290 0 1 {name=l20 sig_type=std_logic lab=lower4}
C {sg13g2_pr/rppd.sym} 1440 260 0 0 {name=RL5
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1440 230 0 1 {name=l21 sig_type=std_logic lab=lower4}
C {devices/lab_pin.sym} 1440 290 0 1 {name=l22 sig_type=std_logic lab=lower5}
C {sg13g2_pr/rppd.sym} 1800 260 0 0 {name=RL6
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l23 sig_type=std_logic lab=lower5}
C {devices/lab_pin.sym} 1800 290 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RD1
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 490 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 550 0 1 {name=l26 sig_type=std_logic lab=vss}
T {dummy end} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 520 0 0 {name=RD2
w=1u
l=38.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 360 490 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 550 0 1 {name=l28 sig_type=std_logic lab=vss}
T {dummy end} 300 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 520 0 0 {name=CFF
model=cap_cmim
w=8.2u
l=8.2u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 490 0 1 {name=l29 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 720 550 0 1 {name=l30 sig_type=std_logic lab=fb}
T {matched to fb: ratio flat within 1% to 50 MHz} 660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 520 0 0 {name=CW1
model=cparasitic
C=20f
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 490 0 1 {name=l31 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1080 550 0 1 {name=l32 sig_type=std_logic lab=vss}
T {fb wire} 1020 580 0 0 0.2 0.2 {}
