v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
gate_buffer.sch   gate driver, droop boost and overshoot shunt
==============================================================} -500 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} -500 -100 2 0 {name=p1 lab=vin}
C {devices/iopin.sym} -500 -60 2 0 {name=p2 lab=vss}
C {devices/iopin.sym} -500 -20 2 0 {name=p3 lab=vout}
C {devices/iopin.sym} -500 20 2 0 {name=p4 lab=gate}
C {devices/iopin.sym} -500 60 2 0 {name=p5 lab=drive}
C {devices/iopin.sym} -500 100 2 0 {name=p6 lab=zero}
C {devices/iopin.sym} -500 140 2 0 {name=p7 lab=preset}
C {devices/iopin.sym} -500 180 2 0 {name=p8 lab=fb}
C {devices/iopin.sym} -500 220 2 0 {name=p9 lab=vref_soft}
C {devices/iopin.sym} -500 260 2 0 {name=p10 lab=ibias_buf}
C {devices/iopin.sym} -500 300 2 0 {name=p11 lab=amp_en}
C {devices/iopin.sym} -500 340 2 0 {name=p12 lab=amp_en_b}
C {devices/iopin.sym} -500 380 2 0 {name=p13 lab=full_drive}
N 40 0 430 0 {lab=vin}
N 100 50 100 0 {lab=vin}
N 100 80 70 80 {lab=vin}
N 70 80 70 0 {lab=vin}
N 260 50 260 0 {lab=vin}
N 260 80 290 80 {lab=vin}
N 290 80 290 0 {lab=vin}
N 400 50 400 0 {lab=vin}
N 400 80 430 80 {lab=vin}
N 430 80 430 0 {lab=vin}
N 140 80 220 80 {lab=ibias_buf}
N 180 80 180 150 {lab=ibias_buf}
N 100 110 100 150 {lab=ibias_buf}
N 40 150 340 150 {lab=ibias_buf}
N 340 150 340 80 {lab=ibias_buf}
N 340 80 360 80 {lab=ibias_buf}
N 260 110 260 130 {lab=gate}
N 260 130 300 130 {lab=gate}
N 400 110 400 190 {lab=limit_ref}
N 440 220 460 220 {lab=limit_ref}
N 460 220 460 160 {lab=limit_ref}
N 460 160 400 160 {lab=limit_ref}
N 400 150 520 150 {lab=limit_ref}
N 340 280 400 280 {lab=vss}
N 400 250 400 280 {lab=vss}
N 400 220 370 220 {lab=vss}
N 370 220 370 280 {lab=vss}
N 800 0 1090 0 {lab=vin}
N 900 50 900 0 {lab=vin}
N 900 80 930 80 {lab=vin}
N 930 80 930 0 {lab=vin}
N 1060 50 1060 0 {lab=vin}
N 1060 80 1090 80 {lab=vin}
N 1090 80 1090 0 {lab=vin}
N 860 80 840 80 {lab=gate}
N 840 80 840 140 {lab=gate}
N 840 140 900 140 {lab=gate}
N 1020 80 980 80 {lab=amp_en}
N 900 110 900 160 {lab=gate}
N 1060 110 1060 160 {lab=gate}
N 900 160 1280 160 {lab=gate}
N 1240 160 1240 190 {lab=gate}
N 1240 250 1240 490 {lab=vss}
N 980 220 980 160 {lab=gate}
N 940 250 900 250 {lab=drive}
N 980 250 1010 250 {lab=vss}
N 1010 250 1010 490 {lab=vss}
N 980 280 980 380 {lab=source}
N 980 330 1140 330 {lab=source}
N 1140 330 1140 380 {lab=source}
N 940 410 900 410 {lab=limit_ref}
N 1100 410 1060 410 {lab=full_drive}
N 920 490 1240 490 {lab=vss}
N 980 440 980 490 {lab=vss}
N 980 410 1010 410 {lab=vss}
N 1140 440 1140 490 {lab=vss}
N 1140 410 1170 410 {lab=vss}
N 1170 410 1170 490 {lab=vss}
N 1500 0 1630 0 {lab=vin}
N 1600 50 1600 0 {lab=vin}
N 1600 80 1630 80 {lab=vin}
N 1630 80 1630 0 {lab=vin}
N 1560 80 1520 80 {lab=ibias_buf}
N 1600 110 1600 220 {lab=preset}
N 1560 250 1540 250 {lab=preset}
N 1540 250 1540 180 {lab=preset}
N 1540 180 1600 180 {lab=preset}
N 1600 160 1660 160 {lab=preset}
N 1500 320 1630 320 {lab=vss}
N 1600 280 1600 320 {lab=vss}
N 1600 250 1630 250 {lab=vss}
N 1630 250 1630 320 {lab=vss}
N 260 700 330 700 {lab=vin}
N 300 750 300 700 {lab=vin}
N 300 780 330 780 {lab=vin}
N 330 780 330 700 {lab=vin}
N 260 780 220 780 {lab=ibias_buf}
N 300 810 300 920 {lab=detect_bias}
N 180 860 300 860 {lab=detect_bias}
N 140 830 140 760 {lab=boost}
N 140 860 110 860 {lab=vss}
N 140 890 140 1050 {lab=detect}
N 100 1080 60 1080 {lab=limit_ref}
N 40 900 40 870 {lab=vout}
N 40 960 40 980 {lab=detect}
N 40 980 140 980 {lab=detect}
N 140 980 220 980 {lab=detect}
N 220 980 220 950 {lab=detect}
N 220 950 260 950 {lab=detect}
N 200 980 200 1000 {lab=detect}
N 200 1060 200 1160 {lab=vss}
N 40 1160 330 1160 {lab=vss}
N 140 1110 140 1160 {lab=vss}
N 140 1080 170 1080 {lab=vss}
N 170 1080 170 1160 {lab=vss}
N 300 980 300 1160 {lab=vss}
N 300 950 330 950 {lab=vss}
N 330 950 330 1160 {lab=vss}
N 760 700 1250 700 {lab=vin}
N 800 750 800 700 {lab=vin}
N 800 780 830 780 {lab=vin}
N 830 780 830 700 {lab=vin}
N 940 750 940 700 {lab=vin}
N 940 780 970 780 {lab=vin}
N 970 780 970 700 {lab=vin}
N 1080 750 1080 700 {lab=vin}
N 1080 780 1110 780 {lab=vin}
N 1110 780 1110 700 {lab=vin}
N 1220 750 1220 700 {lab=vin}
N 1220 780 1250 780 {lab=vin}
N 1250 780 1250 700 {lab=vin}
N 760 780 720 780 {lab=ibias_buf}
N 800 810 800 850 {lab=boost}
N 940 810 940 850 {lab=boost}
N 760 850 1160 850 {lab=boost}
N 900 780 880 780 {lab=boost}
N 880 780 880 850 {lab=boost}
N 1040 780 1020 780 {lab=boost}
N 1020 780 1020 850 {lab=boost}
N 1180 780 1160 780 {lab=boost}
N 1160 780 1160 850 {lab=boost}
N 850 850 850 880 {lab=boost}
N 850 940 850 970 {lab=vss}
N 1080 810 1080 900 {lab=boost_out}
N 1220 810 1220 900 {lab=return_out}
N 1080 930 1050 930 {lab=vin}
N 1220 930 1250 930 {lab=vin}
N 1120 930 1180 930 {lab=block}
N 1150 930 1150 990 {lab=block}
N 1080 960 1080 1000 {lab=drive}
N 1220 960 1220 1030 {lab=return}
N 1260 1060 1320 1060 {lab=return}
N 1290 1060 1290 1000 {lab=return}
N 1290 1000 1220 1000 {lab=return}
N 1360 1030 1360 990 {lab=zero}
N 1190 1140 1390 1140 {lab=vss}
N 1220 1090 1220 1140 {lab=vss}
N 1220 1060 1190 1060 {lab=vss}
N 1190 1060 1190 1140 {lab=vss}
N 1360 1090 1360 1140 {lab=vss}
N 1360 1060 1390 1060 {lab=vss}
N 1390 1060 1390 1140 {lab=vss}
N 1950 700 2020 700 {lab=vin}
N 1990 750 1990 700 {lab=vin}
N 1990 780 2020 780 {lab=vin}
N 2020 780 2020 700 {lab=vin}
N 1950 780 1910 780 {lab=ibias_buf}
N 1990 810 1990 850 {lab=gate_tail}
N 1870 850 2110 850 {lab=gate_tail}
N 1870 900 1870 850 {lab=gate_tail}
N 2110 900 2110 850 {lab=gate_tail}
N 1870 930 1900 930 {lab=gate_tail}
N 1900 930 1900 880 {lab=gate_tail}
N 1900 880 1870 880 {lab=gate_tail}
N 2110 930 2080 930 {lab=gate_tail}
N 2080 930 2080 880 {lab=gate_tail}
N 2080 880 2110 880 {lab=gate_tail}
N 1830 930 1790 930 {lab=vref_soft}
N 2150 930 2190 930 {lab=fb}
N 1870 960 1870 1050 {lab=gate_mirror}
N 2110 960 2110 1050 {lab=open}
N 1910 1080 2070 1080 {lab=gate_mirror}
N 1870 1010 1950 1010 {lab=gate_mirror}
N 1950 1010 1950 1080 {lab=gate_mirror}
N 1840 1160 2140 1160 {lab=vss}
N 1870 1110 1870 1160 {lab=vss}
N 1870 1080 1840 1080 {lab=vss}
N 1840 1080 1840 1160 {lab=vss}
N 2110 1110 2110 1160 {lab=vss}
N 2110 1080 2140 1080 {lab=vss}
N 2140 1080 2140 1160 {lab=vss}
N 2270 700 2340 700 {lab=vin}
N 2310 900 2310 700 {lab=vin}
N 2310 930 2340 930 {lab=vin}
N 2340 930 2340 700 {lab=vin}
N 2310 960 2310 1050 {lab=block}
N 2270 930 2270 1080 {lab=open}
N 2110 1000 2270 1000 {lab=open}
N 2310 1000 2390 1000 {lab=block}
N 2140 1160 2340 1160 {lab=vss}
N 2310 1110 2310 1160 {lab=vss}
N 2310 1080 2340 1080 {lab=vss}
N 2340 1080 2340 1160 {lab=vss}
N 200 1400 270 1400 {lab=vin}
N 240 1450 240 1400 {lab=vin}
N 240 1480 270 1480 {lab=vin}
N 270 1480 270 1400 {lab=vin}
N 200 1480 160 1480 {lab=ibias_buf}
N 240 1510 240 1550 {lab=over_tail}
N 120 1550 360 1550 {lab=over_tail}
N 120 1600 120 1550 {lab=over_tail}
N 360 1600 360 1550 {lab=over_tail}
N 120 1630 150 1630 {lab=over_tail}
N 150 1630 150 1580 {lab=over_tail}
N 150 1580 120 1580 {lab=over_tail}
N 360 1630 330 1630 {lab=over_tail}
N 330 1630 330 1580 {lab=over_tail}
N 330 1580 360 1580 {lab=over_tail}
N 80 1630 40 1630 {lab=fb}
N 400 1630 440 1630 {lab=vref_soft}
N 120 1660 120 1750 {lab=over_mirror}
N 360 1660 360 1750 {lab=shunt}
N 160 1780 320 1780 {lab=over_mirror}
N 120 1710 200 1710 {lab=over_mirror}
N 200 1710 200 1780 {lab=over_mirror}
N 90 1860 390 1860 {lab=vss}
N 120 1810 120 1860 {lab=vss}
N 120 1780 90 1780 {lab=vss}
N 90 1780 90 1860 {lab=vss}
N 360 1810 360 1860 {lab=vss}
N 360 1780 390 1780 {lab=vss}
N 390 1780 390 1860 {lab=vss}
N 360 1700 480 1700 {lab=shunt}
N 700 1500 900 1500 {lab=shunt}
N 780 1570 780 1500 {lab=shunt}
N 740 1600 700 1600 {lab=amp_en_b}
N 900 1570 900 1500 {lab=shunt}
N 940 1600 1020 1600 {lab=shunt}
N 980 1600 980 1530 {lab=shunt}
N 980 1530 900 1530 {lab=shunt}
N 1060 1570 1060 1460 {lab=vout}
N 840 1500 840 1520 {lab=shunt}
N 840 1580 840 1680 {lab=vss}
N 780 1680 1090 1680 {lab=vss}
N 780 1630 780 1680 {lab=vss}
N 780 1600 810 1600 {lab=vss}
N 810 1600 810 1680 {lab=vss}
N 900 1630 900 1680 {lab=vss}
N 900 1600 870 1600 {lab=vss}
N 870 1600 870 1680 {lab=vss}
N 1060 1630 1060 1680 {lab=vss}
N 1060 1600 1090 1600 {lab=vss}
N 1090 1600 1090 1680 {lab=vss}
N 1650 1400 1720 1400 {lab=vin}
N 1690 1450 1690 1400 {lab=vin}
N 1690 1480 1720 1480 {lab=vin}
N 1720 1480 1720 1400 {lab=vin}
N 1650 1480 1610 1480 {lab=ibias_buf}
N 1690 1510 1690 1550 {lab=over_gate_tail}
N 1570 1550 1810 1550 {lab=over_gate_tail}
N 1570 1600 1570 1550 {lab=over_gate_tail}
N 1810 1600 1810 1550 {lab=over_gate_tail}
N 1570 1630 1600 1630 {lab=over_gate_tail}
N 1600 1630 1600 1580 {lab=over_gate_tail}
N 1600 1580 1570 1580 {lab=over_gate_tail}
N 1810 1630 1780 1630 {lab=over_gate_tail}
N 1780 1630 1780 1580 {lab=over_gate_tail}
N 1780 1580 1810 1580 {lab=over_gate_tail}
N 1530 1630 1490 1630 {lab=fb}
N 1850 1630 1890 1630 {lab=vref_soft}
N 1570 1660 1570 1750 {lab=over_gate_mirror}
N 1810 1660 1810 1750 {lab=over_open}
N 1610 1780 1770 1780 {lab=over_gate_mirror}
N 1570 1710 1650 1710 {lab=over_gate_mirror}
N 1650 1710 1650 1780 {lab=over_gate_mirror}
N 1540 1860 1840 1860 {lab=vss}
N 1570 1810 1570 1860 {lab=vss}
N 1570 1780 1540 1780 {lab=vss}
N 1540 1780 1540 1860 {lab=vss}
N 1810 1810 1810 1860 {lab=vss}
N 1810 1780 1840 1780 {lab=vss}
N 1840 1780 1840 1860 {lab=vss}
N 1970 1400 2040 1400 {lab=vin}
N 2010 1600 2010 1400 {lab=vin}
N 2010 1630 2040 1630 {lab=vin}
N 2040 1630 2040 1400 {lab=vin}
N 2010 1660 2010 1750 {lab=allow_b}
N 1970 1630 1970 1780 {lab=over_open}
N 1810 1700 1970 1700 {lab=over_open}
N 2010 1700 2090 1700 {lab=allow_b}
N 1840 1860 2040 1860 {lab=vss}
N 2010 1810 2010 1860 {lab=vss}
N 2010 1780 2040 1780 {lab=vss}
N 2040 1780 2040 1860 {lab=vss}
N 120 2100 690 2100 {lab=vin}
N 200 2150 200 2100 {lab=vin}
N 200 2180 170 2180 {lab=vin}
N 170 2180 170 2100 {lab=vin}
N 360 2150 360 2100 {lab=vin}
N 360 2180 390 2180 {lab=vin}
N 390 2180 390 2100 {lab=vin}
N 520 2150 520 2100 {lab=vin}
N 520 2180 490 2180 {lab=vin}
N 490 2180 490 2100 {lab=vin}
N 660 2150 660 2100 {lab=vin}
N 660 2180 690 2180 {lab=vin}
N 690 2180 690 2100 {lab=vin}
N 240 2180 320 2180 {lab=ibias_buf}
N 280 2180 280 2140 {lab=ibias_buf}
N 200 2210 200 2300 {lab=rise}
N 200 2330 170 2330 {lab=rise}
N 170 2330 170 2280 {lab=rise}
N 170 2280 200 2280 {lab=rise}
N 240 2330 280 2330 {lab=limit_ref}
N 40 2180 40 2140 {lab=vout}
N 40 2240 40 2250 {lab=rise}
N 40 2250 200 2250 {lab=rise}
N 120 2250 120 2260 {lab=rise}
N 120 2320 120 2530 {lab=vss}
N 200 2360 200 2420 {lab=rise_out}
N 240 2450 320 2450 {lab=rise_out}
N 280 2450 280 2390 {lab=rise_out}
N 280 2390 200 2390 {lab=rise_out}
N 360 2210 360 2420 {lab=rise_pull}
N 360 2280 520 2280 {lab=rise_pull}
N 520 2280 520 2210 {lab=rise_pull}
N 560 2180 620 2180 {lab=rise_pull}
N 590 2180 590 2250 {lab=rise_pull}
N 590 2250 520 2250 {lab=rise_pull}
N 120 2530 390 2530 {lab=vss}
N 200 2480 200 2530 {lab=vss}
N 200 2450 170 2450 {lab=vss}
N 170 2450 170 2530 {lab=vss}
N 360 2480 360 2530 {lab=vss}
N 360 2450 390 2450 {lab=vss}
N 390 2450 390 2530 {lab=vss}
N 660 2210 660 2300 {lab=rise_feed}
N 620 2330 580 2330 {lab=allow_b}
N 660 2330 690 2330 {lab=vin}
N 660 2360 660 2400 {lab=shunt}
N 1120 2100 1670 2100 {lab=vin}
N 1200 2150 1200 2100 {lab=vin}
N 1200 2180 1230 2180 {lab=vin}
N 1230 2180 1230 2100 {lab=vin}
N 1360 2150 1360 2100 {lab=vin}
N 1360 2180 1330 2180 {lab=vin}
N 1330 2180 1330 2100 {lab=vin}
N 1500 2150 1500 2100 {lab=vin}
N 1500 2180 1530 2180 {lab=vin}
N 1530 2180 1530 2100 {lab=vin}
N 1640 2150 1640 2100 {lab=vin}
N 1640 2180 1670 2180 {lab=vin}
N 1670 2180 1670 2100 {lab=vin}
N 1160 2180 1120 2180 {lab=ibias_buf}
N 1400 2180 1460 2180 {lab=unwind}
N 1430 2180 1430 2250 {lab=unwind}
N 1600 2180 1580 2180 {lab=unwind}
N 1580 2180 1580 2250 {lab=unwind}
N 1500 2210 1500 2225 {lab=zero}
N 1360 2210 1360 2250 {lab=unwind}
N 1200 2250 1580 2250 {lab=unwind}
N 1200 2210 1200 2320 {lab=unwind}
N 1060 2240 1060 2220 {lab=shunt}
N 1060 2300 1060 2350 {lab=unwind_gate}
N 1060 2350 1160 2350 {lab=unwind_gate}
N 1100 2350 1100 2370 {lab=unwind_gate}
N 1640 2210 1640 2320 {lab=unwind_return}
N 1680 2350 1760 2350 {lab=unwind_return}
N 1720 2350 1720 2280 {lab=unwind_return}
N 1720 2280 1640 2280 {lab=unwind_return}
N 1800 2320 1800 2280 {lab=drive}
N 1060 2430 1830 2430 {lab=vss}
N 1200 2380 1200 2430 {lab=vss}
N 1200 2350 1230 2350 {lab=vss}
N 1230 2350 1230 2430 {lab=vss}
N 1640 2380 1640 2430 {lab=vss}
N 1640 2350 1610 2350 {lab=vss}
N 1610 2350 1610 2430 {lab=vss}
N 1800 2380 1800 2430 {lab=vss}
N 1800 2350 1830 2350 {lab=vss}
N 1830 2350 1830 2430 {lab=vss}
T {bias floor} 0 -80 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 40 0 0 0 {name=l1 sig_type=std_logic lab=vin}
T {10 uA floor diode,
2 uA a unit} -110 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 80 0 1 {name=MB
l=2u
w=2u
ng=1
m=5
model=sg13_hv_pmos
spiceprefix=X
}
T {20 uA floor
on the gate} 200 180 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 80 0 0 {name=MF
l=2u
w=2u
ng=1
m=10
model=sg13_hv_pmos
spiceprefix=X
}
T {10 uA reference} 440 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 80 0 0 {name=MR
l=2u
w=2u
ng=1
m=5
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 40 150 0 0 {name=l2 sig_type=std_logic lab=ibias_buf}
C {devices/lab_pin.sym} 300 130 2 0 {name=l3 sig_type=std_logic lab=gate}
T {0.67 uA a unit} 480 210 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 220 0 1 {name=MLD
l=0.45u
w=1u
ng=1
m=15
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 150 2 0 {name=l4 sig_type=std_logic lab=limit_ref}
C {devices/lab_pin.sym} 340 280 0 0 {name=l5 sig_type=std_logic lab=vss}
T {driver and diode slice} 800 -80 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 800 0 0 0 {name=l6 sig_type=std_logic lab=vin}
T {1:200 slice of
the pass device} 690 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 80 0 0 {name=MDS
l=0.4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {pulls the gate
to vin while off} 1100 30 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 80 0 0 {name=MPU
l=0.4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 80 0 0 {name=l7 sig_type=std_logic lab=amp_en}
C {devices/lab_pin.sym} 1280 160 2 0 {name=l8 sig_type=std_logic lab=gate}
T {gate route} 1250 230 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1240 220 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
T {driver,
120 uA at 20 mA} 1025 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 250 0 0 {name=MD
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 900 250 0 0 {name=l9 sig_type=std_logic lab=drive}
T {soft-start bound} 1060 270 0 0 0.3 0.3 {}
T {pass bound near 36 mA
while full_drive is low} 840 510 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 410 0 0 {name=ML
l=0.45u
w=1u
ng=1
m=520
model=sg13_hv_nmos
spiceprefix=X
}
T {releases the bound,
30 mV at 0.5 mA} 1060 560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 410 0 0 {name=MSW
l=0.45u
w=100u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 1060 330 0 0 {name=l10 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 900 410 0 0 {name=l11 sig_type=std_logic lab=limit_ref}
C {devices/lab_pin.sym} 1060 410 0 0 {name=l12 sig_type=std_logic lab=full_drive}
C {devices/lab_pin.sym} 920 490 0 0 {name=l13 sig_type=std_logic lab=vss}
T {preset replica} 1500 -80 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l14 sig_type=std_logic lab=vin}
T {10 uA into
the replica} 1640 30 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 80 0 0 {name=MPS
l=2u
w=2u
ng=1
m=5
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 80 0 0 {name=l15 sig_type=std_logic lab=ibias_buf}
T {1:4 driver
replica} 1640 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 250 0 0 {name=MPR
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 160 2 0 {name=l16 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 1500 320 0 0 {name=l17 sig_type=std_logic lab=vss}
T {droop detector} -100 620 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 260 700 0 0 {name=l18 sig_type=std_logic lab=vin}
T {2 uA load} 340 760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 780 0 0 {name=MDL
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 780 0 0 {name=l19 sig_type=std_logic lab=ibias_buf}
T {holds detect, so CD
current lands in MDC} 350 940 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 950 0 0 {name=MDB
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {common gate,
idles at 3.3 uA} -100 760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 860 0 1 {name=MDC
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 240 860 0 0 {name=l20 sig_type=std_logic lab=detect_bias}
C {devices/lab_pin.sym} 140 760 2 0 {name=l21 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} 110 860 0 0 {name=l22 sig_type=std_logic lab=vss}
T {3.3 uA idle} 100 1180 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1080 0 0 {name=MDI
l=0.45u
w=1u
ng=1
m=5
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 1080 0 0 {name=l23 sig_type=std_logic lab=limit_ref}
T {2 pF: vout slope
into the detector} -140 900 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 40 930 0 0 {name=CD
model=cap_cmim
w=37u
l=37u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 40 870 0 0 {name=l24 sig_type=std_logic lab=vout}
C {devices/lab_wire.sym} 180 980 0 0 {name=l25 sig_type=std_logic lab=detect}
T {detect
route} 215 1010 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 200 1030 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 40 1160 0 0 {name=l26 sig_type=std_logic lab=vss}
T {droop boost} 700 620 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 760 700 0 0 {name=l27 sig_type=std_logic lab=vin}
T {4 uA, above the idle:
MPD rests off} 550 880 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 780 0 0 {name=MPT
l=2u
w=2u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
T {detector excess} 950 720 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 780 0 0 {name=MPD
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {1:8 mirror} 1100 810 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 780 0 0 {name=MPO
l=0.45u
w=1u
ng=1
m=8
model=sg13_hv_pmos
spiceprefix=X
}
T {same, for the
return path} 1280 760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 780 0 0 {name=MPO2
l=0.45u
w=1u
ng=1
m=8
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 780 0 0 {name=l28 sig_type=std_logic lab=ibias_buf}
C {devices/lab_pin.sym} 760 850 0 0 {name=l29 sig_type=std_logic lab=boost}
T {boost
route} 860 930 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 850 910 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 850 970 2 0 {name=l30 sig_type=std_logic lab=vss}
T {conducts only
while fb droops} 890 990 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 930 0 1 {name=MSW1
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {matched to MSW1} 1260 900 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 930 0 0 {name=MSW2
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_wire.sym} 1080 880 0 0 {name=l31 sig_type=std_logic lab=boost_out}
C {devices/lab_wire.sym} 1220 880 0 0 {name=l32 sig_type=std_logic lab=return_out}
C {devices/lab_pin.sym} 1050 930 0 0 {name=l33 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1250 930 2 0 {name=l34 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1150 990 2 0 {name=l35 sig_type=std_logic lab=block}
C {devices/lab_pin.sym} 1080 1000 2 0 {name=l36 sig_type=std_logic lab=drive}
T {return diode} 1080 1080 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1060 0 1 {name=MRD
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {takes the boost charge
back from zero, so it
lands on CZ} 1400 990 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 1060 0 0 {name=MRO
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 1220 980 0 0 {name=l37 sig_type=std_logic lab=return}
C {devices/lab_pin.sym} 1360 990 2 0 {name=l38 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1190 1140 0 0 {name=l39 sig_type=std_logic lab=vss}
T {level gate} 1750 620 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1950 700 0 0 {name=l40 sig_type=std_logic lab=vin}
T {12 uA comparator tail} 2030 740 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1970 780 0 0 {name=MCT
l=2u
w=2u
ng=1
m=6
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1910 780 0 0 {name=l41 sig_type=std_logic lab=ibias_buf}
C {devices/lab_wire.sym} 1930 850 0 0 {name=l42 sig_type=std_logic lab=gate_tail}
T {1.2 MCA: opens 7 mV
below the reference} 1580 870 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1850 930 0 0 {name=MCB
l=0.45u
w=4.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {fb side} 2170 870 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2130 930 0 1 {name=MCA
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1790 930 0 0 {name=l43 sig_type=std_logic lab=vref_soft}
C {devices/lab_pin.sym} 2190 930 2 0 {name=l44 sig_type=std_logic lab=fb}
T {mirror diode} 1670 1100 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1890 1080 0 1 {name=MNB
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {mirror output} 2150 1100 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2090 1080 0 0 {name=MNA
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 1910 1010 0 0 {name=l45 sig_type=std_logic lab=gate_mirror}
C {devices/lab_pin.sym} 1840 1160 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2270 700 0 0 {name=l47 sig_type=std_logic lab=vin}
T {weak pull-up, so
block reaches vin} 2370 880 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2290 930 0 0 {name=MIP
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {strong pull-down:
trips near 0.5 V} 2370 1100 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2290 1080 0 0 {name=MIN
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 2190 1000 0 0 {name=l48 sig_type=std_logic lab=open}
C {devices/lab_pin.sym} 2390 1000 2 0 {name=l49 sig_type=std_logic lab=block}
T {overshoot comparator} 0 1320 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 200 1400 0 0 {name=l50 sig_type=std_logic lab=vin}
T {16 uA comparator tail} 280 1440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 1480 0 0 {name=MOT
l=2u
w=2u
ng=1
m=8
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 160 1480 0 0 {name=l51 sig_type=std_logic lab=ibias_buf}
C {devices/lab_wire.sym} 180 1550 0 0 {name=l52 sig_type=std_logic lab=over_tail}
T {fb side, 1.2 MOB} -170 1570 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1630 0 0 {name=MOA
l=0.45u
w=36u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {sources into shunt
above the margin} 420 1570 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 1630 0 1 {name=MOB
l=0.45u
w=30u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 40 1630 0 0 {name=l53 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 440 1630 2 0 {name=l54 sig_type=std_logic lab=vref_soft}
T {mirror diode} -80 1800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 1780 0 1 {name=MONA
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {sinks shunt below
the margin} 400 1800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 1780 0 0 {name=MONB
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 160 1710 0 0 {name=l55 sig_type=std_logic lab=over_mirror}
C {devices/lab_pin.sym} 90 1860 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 1700 2 0 {name=l57 sig_type=std_logic lab=shunt}
T {overshoot shunt} 700 1320 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l58 sig_type=std_logic lab=shunt}
T {holds the shunt off
while the loop is off} 600 1700 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1600 0 0 {name=MSOFF
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {mirror diode} 920 1640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 1600 0 1 {name=MSD
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {1:400,
sinks vout} 1100 1520 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1600 0 0 {name=MSH
l=0.45u
w=400u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l59 sig_type=std_logic lab=amp_en_b}
C {devices/lab_pin.sym} 1060 1460 2 0 {name=l60 sig_type=std_logic lab=vout}
T {shunt
route} 790 1390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 840 1550 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 780 1680 0 0 {name=l61 sig_type=std_logic lab=vss}
T {overshoot gate} 1450 1320 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1650 1400 0 0 {name=l62 sig_type=std_logic lab=vin}
T {12 uA comparator tail} 1730 1440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1670 1480 0 0 {name=MGT
l=2u
w=2u
ng=1
m=6
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1610 1480 0 0 {name=l63 sig_type=std_logic lab=ibias_buf}
C {devices/lab_wire.sym} 1630 1550 0 0 {name=l64 sig_type=std_logic lab=over_gate_tail}
T {1.2 MGA: opens 7 mV
above the reference} 1280 1570 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 1630 0 0 {name=MGB
l=0.45u
w=4.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {reference side} 1870 1570 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1830 1630 0 1 {name=MGA
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1490 1630 0 0 {name=l65 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1890 1630 2 0 {name=l66 sig_type=std_logic lab=vref_soft}
T {mirror diode} 1370 1800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1590 1780 0 1 {name=MGNB
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {mirror output} 1850 1800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1790 1780 0 0 {name=MGNA
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 1610 1710 0 0 {name=l67 sig_type=std_logic lab=over_gate_mirror}
C {devices/lab_pin.sym} 1540 1860 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1970 1400 0 0 {name=l69 sig_type=std_logic lab=vin}
T {weak pull-up} 2070 1580 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1990 1630 0 0 {name=MGIP
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {strong pull-down} 2070 1800 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1990 1780 0 0 {name=MGIN
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 1890 1700 0 0 {name=l70 sig_type=std_logic lab=over_open}
C {devices/lab_pin.sym} 2090 1700 2 0 {name=l71 sig_type=std_logic lab=allow_b}
T {rising-slope path} 0 2020 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 120 2100 0 0 {name=l72 sig_type=std_logic lab=vin}
T {2 uA idle} 90 2130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 2180 0 1 {name=MRI
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {10 uA: above
the 8 uA idle
of MRM} 390 2315 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 2180 0 0 {name=MPRT
l=2u
w=2u
ng=1
m=5
model=sg13_hv_pmos
spiceprefix=X
}
T {excess diode} 430 2120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 2180 0 1 {name=MPRD
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {1:8 into the shunt} 700 2140 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2180 0 0 {name=MPRO
l=0.45u
w=2u
ng=1
m=8
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 2140 2 0 {name=l73 sig_type=std_logic lab=ibias_buf}
T {common gate,
source near 1.3 V} -60 2340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 2330 0 1 {name=MRC
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 2330 2 0 {name=l74 sig_type=std_logic lab=limit_ref}
T {2 pF:
vout slope} -70 2190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 40 2210 0 0 {name=CR
model=cap_cmim
w=37u
l=37u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 40 2140 0 0 {name=l75 sig_type=std_logic lab=vout}
C {devices/lab_wire.sym} 140 2250 0 0 {name=l76 sig_type=std_logic lab=rise}
T {rise
route} 30 2280 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 120 2290 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
T {detector diode} 20 2480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 2450 0 1 {name=MRCD
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {1:4} 400 2430 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 2450 0 0 {name=MRM
l=0.45u
w=2u
ng=1
m=4
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 240 2390 0 0 {name=l77 sig_type=std_logic lab=rise_out}
C {devices/lab_wire.sym} 440 2280 0 0 {name=l78 sig_type=std_logic lab=rise_pull}
C {devices/lab_pin.sym} 120 2530 0 0 {name=l79 sig_type=std_logic lab=vss}
T {conducts only while fb
is above the reference} 700 2350 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2330 0 0 {name=MSWR
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_wire.sym} 660 2260 0 0 {name=l80 sig_type=std_logic lab=rise_feed}
C {devices/lab_pin.sym} 580 2330 0 0 {name=l81 sig_type=std_logic lab=allow_b}
C {devices/lab_pin.sym} 690 2330 2 0 {name=l82 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 660 2400 2 0 {name=l83 sig_type=std_logic lab=shunt}
T {unwind} 1000 2020 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1120 2100 0 0 {name=l84 sig_type=std_logic lab=vin}
T {0.1 uA threshold} 980 2120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 2180 0 0 {name=MUT
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {excess over
threshold} 1250 2120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 2180 0 1 {name=MUD
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {into zero} 1540 2130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 2180 0 0 {name=MUZ
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {matched to MUZ} 1680 2130 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 2180 0 0 {name=MUR
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 2180 0 0 {name=l85 sig_type=std_logic lab=ibias_buf}
C {devices/lab_pin.sym} 1500 2225 2 0 {name=l86 sig_type=std_logic lab=zero}
C {devices/lab_wire.sym} 1300 2250 0 0 {name=l87 sig_type=std_logic lab=unwind}
T {quarter copy of
MSD current} 1240 2300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 2350 0 0 {name=MUN
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {20 kOhm with CUF:
strips slope spikes} 900 2230 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1060 2270 0 0 {name=RUF
w=0.5u
l=38.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1060 2220 0 0 {name=l88 sig_type=std_logic lab=shunt}
C {devices/lab_wire.sym} 1080 2350 0 0 {name=l89 sig_type=std_logic lab=unwind_gate}
T {1 pF filter} 980 2400 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1100 2400 0 0 {name=CUF
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
T {return diode} 1480 2370 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 2350 0 1 {name=MURD
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {out of drive} 1840 2330 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 2350 0 0 {name=MURO
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 1680 2280 0 0 {name=l90 sig_type=std_logic lab=unwind_return}
C {devices/lab_pin.sym} 1800 2280 2 0 {name=l91 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1060 2430 0 0 {name=l92 sig_type=std_logic lab=vss}
