v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
gate_buffer.sch   gate driver with class-AB transient paths
==============================================================} -500 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -500 -100 2 0 {name=p1 lab=vin}
C {devices/iopin.sym} -500 -60 2 0 {name=p2 lab=vss}
C {devices/iopin.sym} -500 -20 2 0 {name=p3 lab=vout}
C {devices/iopin.sym} -500 20 2 0 {name=p4 lab=gate}
C {devices/iopin.sym} -500 60 2 0 {name=p5 lab=drive}
C {devices/iopin.sym} -500 100 2 0 {name=p6 lab=zero}
C {devices/iopin.sym} -500 140 2 0 {name=p7 lab=preset}
C {devices/iopin.sym} -500 180 2 0 {name=p8 lab=boost}
C {devices/iopin.sym} -500 220 2 0 {name=p9 lab=ibias_buf}
C {devices/iopin.sym} -500 260 2 0 {name=p10 lab=amp_en}
C {devices/iopin.sym} -500 300 2 0 {name=p11 lab=amp_en_b}
C {devices/iopin.sym} -500 340 2 0 {name=p12 lab=full_drive}
C {devices/iopin.sym} -500 380 2 0 {name=p13 lab=full_drive_b}
N 40 0 290 0 {lab=vin}
N 100 50 100 0 {lab=vin}
N 100 80 70 80 {lab=vin}
N 70 80 70 0 {lab=vin}
N 260 50 260 0 {lab=vin}
N 260 80 290 80 {lab=vin}
N 290 80 290 0 {lab=vin}
N 140 80 180 80 {lab=ibias_buf}
N 180 80 220 80 {lab=ibias_buf}
N 180 80 180 140 {lab=ibias_buf}
N 100 110 100 140 {lab=ibias_buf}
N 40 140 100 140 {lab=ibias_buf}
N 100 140 180 140 {lab=ibias_buf}
N 260 110 260 150 {lab=limit_ref}
N 260 150 260 170 {lab=limit_ref}
N 260 170 260 190 {lab=limit_ref}
N 260 150 340 150 {lab=limit_ref}
N 220 220 200 220 {lab=limit_ref}
N 200 220 200 170 {lab=limit_ref}
N 200 170 260 170 {lab=limit_ref}
N 260 220 290 220 {lab=vss}
N 290 220 290 280 {lab=vss}
N 260 250 260 280 {lab=vss}
N 40 280 290 280 {lab=vss}
N 560 0 690 0 {lab=vin}
N 660 50 660 0 {lab=vin}
N 660 80 690 80 {lab=vin}
N 690 80 690 0 {lab=vin}
N 620 80 580 80 {lab=ibias_buf}
N 660 110 660 140 {lab=preset}
N 660 140 660 160 {lab=preset}
N 660 160 660 190 {lab=preset}
N 660 140 720 140 {lab=preset}
N 620 220 600 220 {lab=preset}
N 600 220 600 160 {lab=preset}
N 600 160 660 160 {lab=preset}
N 660 220 690 220 {lab=vss}
N 690 220 690 280 {lab=vss}
N 660 250 660 280 {lab=vss}
N 560 280 690 280 {lab=vss}
N 900 0 1570 0 {lab=vin}
N 980 50 980 0 {lab=vin}
N 980 80 1010 80 {lab=vin}
N 1010 80 1010 0 {lab=vin}
N 940 80 910 80 {lab=ibias_buf}
N 1200 50 1200 0 {lab=vin}
N 1200 80 1170 80 {lab=vin}
N 1170 80 1170 0 {lab=vin}
N 1240 80 1260 80 {lab=gate}
N 1260 80 1260 130 {lab=gate}
N 1260 130 1200 130 {lab=gate}
N 1540 50 1540 0 {lab=vin}
N 1540 80 1570 80 {lab=vin}
N 1570 80 1570 0 {lab=vin}
N 1500 80 1460 80 {lab=amp_en}
N 980 110 980 160 {lab=gate}
N 1200 110 1200 130 {lab=gate}
N 1200 130 1200 160 {lab=gate}
N 1540 110 1540 160 {lab=gate}
N 980 160 1200 160 {lab=gate}
N 1200 160 1540 160 {lab=gate}
N 1540 160 1700 160 {lab=gate}
N 1700 160 1760 160 {lab=gate}
N 1700 160 1700 190 {lab=gate}
N 1700 250 1700 460 {lab=vss}
N 1200 160 1200 210 {lab=gate}
N 1240 240 1280 240 {lab=drive}
N 1200 240 1170 240 {lab=vss}
N 1170 240 1170 380 {lab=vss}
N 1170 380 1170 460 {lab=vss}
N 1200 270 1200 300 {lab=source}
N 1200 300 1200 350 {lab=source}
N 1200 300 1460 300 {lab=source}
N 1460 300 1460 350 {lab=source}
N 1200 380 1170 380 {lab=vss}
N 1200 410 1200 460 {lab=vss}
N 1240 380 1280 380 {lab=limit_ref}
N 1460 380 1430 380 {lab=vss}
N 1430 380 1430 460 {lab=vss}
N 1460 410 1460 460 {lab=vss}
N 1500 380 1540 380 {lab=full_drive}
N 900 460 1700 460 {lab=vss}
T {bias references} 0 -80 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 40 0 0 0 {name=l1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 40 280 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 80 0 1 {name=MB
l=2u
w=2u
ng=1
m=5
model=sg13_hv_pmos
spiceprefix=X
}
T {10 uA input diode} -60 60 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 40 140 0 0 {name=l3 sig_type=std_logic lab=ibias_buf}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 80 0 0 {name=MR
l=2u
w=2u
ng=1
m=5
model=sg13_hv_pmos
spiceprefix=X
}
T {10 uA into MLD} 330 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 220 0 0 {name=MLD
l=0.45u
w=1u
ng=1
m=5
model=sg13_hv_nmos
spiceprefix=X
}
T {limit_ref diode,
1:104 into ML} 330 205 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 340 150 2 0 {name=l4 sig_type=std_logic lab=limit_ref}
T {preset level} 560 -80 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 560 0 0 0 {name=l5 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 560 280 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 80 0 0 {name=MPS
l=2u
w=2u
ng=1
m=5
model=sg13_hv_pmos
spiceprefix=X
}
T {10 uA into MPR} 720 60 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 580 80 0 0 {name=l7 sig_type=std_logic lab=ibias_buf}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 220 0 0 {name=MPR
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {drive level with
the amplifier off} 725 205 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 720 140 2 0 {name=l8 sig_type=std_logic lab=preset}
T {gate driver and bound} 900 -80 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 900 0 0 0 {name=l9 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 900 460 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 80 0 0 {name=MF
l=2u
w=2u
ng=1
m=10
model=sg13_hv_pmos
spiceprefix=X
}
T {20 uA floor
when MD idles} 1050 60 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 910 80 0 0 {name=l11 sig_type=std_logic lab=ibias_buf}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 80 0 1 {name=MDS
l=0.4u
w=7u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {1:286 slice of
the pass device} 1270 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 80 0 0 {name=MPU
l=0.4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {pass device off
while amp_en is low} 1600 60 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1460 80 0 0 {name=l12 sig_type=std_logic lab=amp_en}
C {sg13g2_pr/cap_cpara.sym} 1700 220 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
T {gate route} 1715 245 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1760 160 2 0 {name=l13 sig_type=std_logic lab=gate}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 240 0 1 {name=MD
l=0.45u
w=60u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.44 V gate swing
in 20 to 30 ns} 1020 220 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1280 240 2 0 {name=l14 sig_type=std_logic lab=drive}
C {devices/lab_wire.sym} 1330 300 0 0 {name=l15 sig_type=std_logic lab=source}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 380 0 1 {name=ML
l=0.45u
w=1u
ng=1
m=520
model=sg13_hv_nmos
spiceprefix=X
}
T {1.04 mA bound in SOFT
(10 uA into MLD)} 1040 365 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1280 380 2 0 {name=l16 sig_type=std_logic lab=limit_ref}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 380 0 1 {name=MSW
l=0.45u
w=100u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {releases the
bound in ON} 1545 400 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1540 380 2 0 {name=l17 sig_type=std_logic lab=full_drive}
N -50 700 780 700 {lab=vin}
N 10 750 10 700 {lab=vin}
N 10 780 40 780 {lab=vin}
N 40 780 40 700 {lab=vin}
N -30 780 -60 780 {lab=gate}
N 10 810 10 860 {lab=bias_p}
N 290 750 290 700 {lab=vin}
N 290 780 260 780 {lab=vin}
N 260 780 260 700 {lab=vin}
N 330 780 350 780 {lab=bias_p}
N 350 780 350 840 {lab=bias_p}
N 350 840 290 840 {lab=bias_p}
N 290 810 290 840 {lab=bias_p}
N 290 840 290 860 {lab=bias_p}
N 290 860 290 890 {lab=bias_p}
N 10 860 290 860 {lab=bias_p}
N 290 860 420 860 {lab=bias_p}
N 290 920 320 920 {lab=vss}
N 320 920 320 1040 {lab=vss}
N 320 1040 320 1100 {lab=vss}
N 250 920 210 920 {lab=amp_en}
N 290 950 290 1010 {lab=fast_on_p}
N 290 1040 320 1040 {lab=vss}
N 290 1070 290 1100 {lab=vss}
N 250 1040 210 1040 {lab=limit_ref}
N 480 860 570 860 {lab=sense_p}
N 570 860 710 860 {lab=sense_p}
N 570 830 570 860 {lab=sense_p}
N 570 770 570 750 {lab=vout}
N 570 750 530 750 {lab=vout}
N 750 830 750 700 {lab=vin}
N 750 860 780 860 {lab=vin}
N 780 860 780 700 {lab=vin}
N 750 890 750 920 {lab=gsink}
N 750 920 750 950 {lab=gsink}
N 750 980 720 980 {lab=vss}
N 720 980 720 1100 {lab=vss}
N 750 1010 750 1100 {lab=vss}
N 790 980 810 980 {lab=gsink}
N 810 980 910 980 {lab=gsink}
N 810 980 810 920 {lab=gsink}
N 810 920 750 920 {lab=gsink}
N 950 980 980 980 {lab=vss}
N 980 980 980 1100 {lab=vss}
N 950 1010 950 1100 {lab=vss}
N 950 950 950 900 {lab=gate}
N 950 900 1010 900 {lab=gate}
N -50 1100 980 1100 {lab=vss}
T {droop sense and gate sink} -90 620 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} -50 700 0 0 {name=l18 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -50 1100 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -10 780 0 0 {name=MRG
l=5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {weak pass replica,
droop path idles
lower at heavy load} -200 805 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} -60 780 0 0 {name=l20 sig_type=std_logic lab=gate}
C {devices/lab_wire.sym} 130 860 0 0 {name=l21 sig_type=std_logic lab=bias_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 310 780 0 1 {name=MBP2
l=0.5u
w=8u
ng=1
m=20
model=sg13_hv_pmos
spiceprefix=X
}
T {2 uA diode,
8 um fingers as MGP} 365 760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 270 920 0 0 {name=MBPE
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {on with the amplifier,
in SOFT and ON} 360 915 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 210 920 0 0 {name=l22 sig_type=std_logic lab=amp_en}
C {devices/lab_wire.sym} 290 990 0 0 {name=l23 sig_type=std_logic lab=fast_on_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 270 1040 0 0 {name=MBP1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {2 uA, 1/5
of limit_ref} 360 1030 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 210 1040 0 0 {name=l24 sig_type=std_logic lab=limit_ref}
C {sg13g2_pr/rppd.sym} 450 860 3 0 {name=RBP
w=0.5u
l=486u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {with CSP near 1 us} 420 875 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 570 800 0 0 {name=CSP
model=cap_cmim
w=56u
l=56u
m=1
spiceprefix=X}
T {couples 0.9 of
the droop onto
sense_p} 650 775 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 530 750 0 0 {name=l25 sig_type=std_logic lab=vout}
C {devices/lab_wire.sym} 670 860 0 0 {name=l26 sig_type=std_logic lab=sense_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 730 860 0 0 {name=MGP
l=0.5u
w=8u
ng=1
m=24
model=sg13_hv_pmos
spiceprefix=X
}
T {weak inversion, 1.2:1
of MBP2 for a fast gsink;
8 um fingers keep it
exponential deep into
a hot droop} 815 800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 770 980 0 1 {name=MGD
l=0.5u
w=2u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
T {sink diode,
m=2 for its pole} 610 985 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 790 920 0 0 {name=l27 sig_type=std_logic lab=gsink}
C {sg13g2_pr/sg13_hv_nmos.sym} 930 980 0 0 {name=MGS
l=0.5u
w=2u
ng=1
m=13
model=sg13_hv_nmos
spiceprefix=X
}
T {1:6.5 gate sink} 1010 975 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1010 900 2 0 {name=l28 sig_type=std_logic lab=gate}
N 1310 700 2590 700 {lab=vin}
N 1370 750 1370 700 {lab=vin}
N 1370 780 1400 780 {lab=vin}
N 1400 780 1400 700 {lab=vin}
N 1330 780 1300 780 {lab=gate}
N 1370 810 1370 920 {lab=replica_n}
N 1370 920 1370 950 {lab=replica_n}
N 1370 980 1340 980 {lab=vss}
N 1340 980 1340 1100 {lab=vss}
N 1370 1010 1370 1100 {lab=vss}
N 1410 980 1450 980 {lab=replica_n}
N 1450 980 1510 980 {lab=replica_n}
N 1450 980 1450 920 {lab=replica_n}
N 1450 920 1370 920 {lab=replica_n}
N 1550 980 1580 980 {lab=vss}
N 1580 980 1580 1100 {lab=vss}
N 1550 1010 1550 1100 {lab=vss}
N 1550 950 1550 910 {lab=bias_n}
N 1550 910 1750 910 {lab=bias_n}
N 1750 910 2010 910 {lab=bias_n}
N 1750 730 1750 700 {lab=vin}
N 1750 760 1720 760 {lab=vin}
N 1720 760 1720 700 {lab=vin}
N 1790 760 1830 760 {lab=ibias_buf}
N 1750 790 1750 830 {lab=fast_on_n}
N 1750 860 1720 860 {lab=vin}
N 1720 860 1720 760 {lab=vin}
N 1790 860 1830 860 {lab=amp_en_b}
N 1750 890 1750 910 {lab=bias_n}
N 1750 910 1750 930 {lab=bias_n}
N 1750 930 1750 950 {lab=bias_n}
N 1790 980 1810 980 {lab=bias_n}
N 1810 980 1810 930 {lab=bias_n}
N 1810 930 1750 930 {lab=bias_n}
N 1750 1010 1750 1100 {lab=vss}
N 1750 980 1720 980 {lab=vss}
N 1720 980 1720 1100 {lab=vss}
N 2070 910 2080 910 {lab=mid_n}
N 2080 910 2090 910 {lab=mid_n}
N 2150 910 2180 910 {lab=sense_n}
N 2080 910 2080 960 {lab=mid_n}
N 2080 1020 2080 1040 {lab=sense_n}
N 2080 1040 2180 1040 {lab=sense_n}
N 2180 1040 2180 910 {lab=sense_n}
N 2040 990 2010 990 {lab=full_drive_b}
N 2080 990 2110 990 {lab=vss}
N 2180 910 2300 910 {lab=sense_n}
N 2180 880 2180 910 {lab=sense_n}
N 2180 820 2180 790 {lab=vout}
N 2180 790 2140 790 {lab=vout}
N 2340 910 2370 910 {lab=vss}
N 2370 910 2370 1100 {lab=vss}
N 2340 940 2340 1100 {lab=vss}
N 2340 750 2340 700 {lab=vin}
N 2340 780 2310 780 {lab=vin}
N 2310 780 2310 700 {lab=vin}
N 2340 810 2340 840 {lab=gsrc}
N 2340 840 2340 880 {lab=gsrc}
N 2380 780 2420 780 {lab=gsrc}
N 2420 780 2520 780 {lab=gsrc}
N 2420 780 2420 840 {lab=gsrc}
N 2420 840 2340 840 {lab=gsrc}
N 2560 750 2560 700 {lab=vin}
N 2560 780 2590 780 {lab=vin}
N 2590 780 2590 700 {lab=vin}
N 2560 810 2560 860 {lab=gate}
N 2560 860 2620 860 {lab=gate}
N 1310 1100 2370 1100 {lab=vss}
T {overshoot sense and pull-up} 1310 620 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1310 700 0 0 {name=l29 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1310 1100 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 780 0 0 {name=MRN
l=100u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {long L, weaker
replica than MRG} 1430 760 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1300 780 0 0 {name=l31 sig_type=std_logic lab=gate}
C {devices/lab_wire.sym} 1430 920 0 0 {name=l32 sig_type=std_logic lab=replica_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1390 980 0 1 {name=MRND
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {replica diode} 1240 1040 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1530 980 0 0 {name=MRNS
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {1:1 into bias_n} 1400 1045 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1770 760 0 1 {name=MBN1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {2 uA} 1655 745 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1830 760 2 0 {name=l33 sig_type=std_logic lab=ibias_buf}
C {devices/lab_wire.sym} 1750 815 0 0 {name=l34 sig_type=std_logic lab=fast_on_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 1770 860 0 1 {name=MBNE
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {on with the amplifier,
in SOFT and ON} 1640 850 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 1830 860 2 0 {name=l35 sig_type=std_logic lab=amp_en_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1770 980 0 1 {name=MBN2
l=0.5u
w=10u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
T {2 uA diode, 1:5
into MUN (10 uA)
for a fast gsrc} 1820 960 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 1920 910 0 0 {name=l36 sig_type=std_logic lab=bias_n}
C {sg13g2_pr/rppd.sym} 2040 910 3 0 {name=RBNA
w=0.5u
l=60.75u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2120 910 3 0 {name=RBNB
w=0.5u
l=182.25u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {RBNA + RBNB: half the
RBP time constant in ON} 1870 855 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 2080 935 3 0 {name=l60 sig_type=std_logic lab=mid_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 990 0 0 {name=MBNS
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {shorts RBNB outside ON:
the SOFT ramp sets a quarter
of the offset on sense_n,
and the fast path's zero
stays} 1880 1055 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 2010 990 0 0 {name=l61 sig_type=std_logic lab=full_drive_b}
C {devices/lab_pin.sym} 2110 990 2 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2180 850 0 0 {name=CSN
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X}
T {couples vout
onto sense_n} 2190 745 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 2140 790 0 0 {name=l37 sig_type=std_logic lab=vout}
C {devices/lab_wire.sym} 2250 910 0 0 {name=l38 sig_type=std_logic lab=sense_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 910 0 0 {name=MUN
l=0.5u
w=10u
ng=1
m=10
model=sg13_hv_nmos
spiceprefix=X
}
T {weak inversion, overshoot
sense; 10 um fingers as
MBN2 put few drains on
gsrc, for its pole} 2400 845 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 780 0 1 {name=MUD
l=0.4u
w=4u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
T {pull-up diode,
m=2 for its pole} 2390 740 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 2390 840 0 0 {name=l39 sig_type=std_logic lab=gsrc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 780 0 0 {name=MUS
l=0.4u
w=4u
ng=1
m=16
model=sg13_hv_pmos
spiceprefix=X
}
T {1:8 gate pull-up} 2620 760 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 2620 860 2 0 {name=l40 sig_type=std_logic lab=gate}
N 40 1400 550 1400 {lab=vin}
N 120 1450 120 1400 {lab=vin}
N 120 1480 90 1480 {lab=vin}
N 90 1480 90 1400 {lab=vin}
N 160 1480 200 1480 {lab=tail_n}
N 200 1480 260 1480 {lab=tail_n}
N 200 1480 200 1540 {lab=tail_n}
N 200 1540 120 1540 {lab=tail_n}
N 120 1510 120 1540 {lab=tail_n}
N 120 1540 120 1590 {lab=tail_n}
N 300 1450 300 1400 {lab=vin}
N 300 1480 330 1480 {lab=vin}
N 330 1480 330 1400 {lab=vin}
N 300 1510 300 1560 {lab=boost}
N 300 1560 520 1560 {lab=boost}
N 120 1620 150 1620 {lab=vss}
N 150 1620 150 1700 {lab=vss}
N 120 1650 120 1700 {lab=vss}
N 80 1620 40 1620 {lab=sense_n}
N 40 1700 150 1700 {lab=vss}
N 520 1450 520 1400 {lab=vin}
N 520 1480 550 1480 {lab=vin}
N 550 1480 550 1400 {lab=vin}
N 480 1480 440 1480 {lab=sense_p}
N 520 1510 520 1560 {lab=boost}
N 520 1560 580 1560 {lab=boost}
T {adaptive tail} 0 1320 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 40 1400 0 0 {name=l41 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 40 1700 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 1480 0 1 {name=MAD
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {matched
to MAM} -20 1460 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 170 1540 0 0 {name=l43 sig_type=std_logic lab=tail_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 1480 0 0 {name=MAM
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {1:1 into boost} 310 1575 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1620 0 0 {name=MAN
l=0.5u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {extra tail current
on an overshoot,
0.3 of bias_n; one
6 um finger, near
MBN2's 10 um ones} 215 1600 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 40 1620 0 0 {name=l44 sig_type=std_logic lab=sense_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1480 0 0 {name=MAP
l=0.5u
w=8u
ng=1
m=3
model=sg13_hv_pmos
spiceprefix=X
}
T {extra tail current
on a droop, 3/20
of MBP2} 580 1460 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 440 1480 0 0 {name=l45 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 580 1560 2 0 {name=l46 sig_type=std_logic lab=boost}
N 800 1400 930 1400 {lab=vin}
N 900 1450 900 1400 {lab=vin}
N 900 1480 930 1480 {lab=vin}
N 930 1480 930 1400 {lab=vin}
N 860 1480 830 1480 {lab=ibias_buf}
N 900 1510 900 1670 {lab=boost}
N 900 1670 960 1670 {lab=boost}
T {tail floor} 800 1320 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 800 1400 0 0 {name=l47 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 1480 0 0 {name=MTS
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {2 uA more tail, kept in ON,
so the handover does not
step the amplifier's tail} 960 1460 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 830 1480 0 0 {name=l48 sig_type=std_logic lab=ibias_buf}
C {devices/lab_pin.sym} 960 1670 2 0 {name=l51 sig_type=std_logic lab=boost}
