v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
level_shifter.sch    vddl to vin level shifter with vddl detector
==============================================================} -500 -620 0 0 0.4 0.4 {}
T {input inverter (vddl)} -500 -460 0 0 0.3 0.3 {}
T {cross-coupled latch} -60 -460 0 0 0.3 0.3 {}
T {output inverters} 560 -460 0 0 0.3 0.3 {}
T {vddl-present detector} -220 280 0 0 0.3 0.3 {}
N -500 -400 910 -400 {lab=vin}
N -500 200 910 200 {lab=vss}
N -500 -320 -310 -320 {lab=vddl}
N -360 -320 -360 -270 {lab=vddl}
N -360 -240 -310 -240 {lab=vddl}
N -310 -240 -310 -320 {lab=vddl}
N -500 -160 -400 -160 {lab=in}
N -400 -240 -400 -80 {lab=in}
N -360 -210 -360 -110 {lab=in_b}
N -360 -160 -240 -160 {lab=in_b}
N -360 -50 -360 200 {lab=vss}
N -360 -80 -310 -80 {lab=vss}
N -310 -80 -310 200 {lab=vss}
N -280 -100 -280 200 {lab=vss}
N -20 -400 -20 -330 {lab=vin}
N -20 -300 -50 -300 {lab=vin}
N -50 -300 -50 -400 {lab=vin}
N 220 -400 220 -330 {lab=vin}
N 220 -300 250 -300 {lab=vin}
N 250 -300 250 -400 {lab=vin}
N -20 -270 -20 -90 {lab=left}
N 220 -270 220 -90 {lab=right}
N -20 -230 140 -230 {lab=left}
N 140 -230 140 -300 {lab=left}
N 140 -300 180 -300 {lab=left}
N 220 -210 60 -210 {lab=right}
N 60 -210 60 -300 {lab=right}
N 60 -300 20 -300 {lab=right}
N -120 -150 -20 -150 {lab=left}
N -120 -90 -120 200 {lab=vss}
N 20 -60 60 -60 {lab=in}
N 180 -60 140 -60 {lab=in_b}
N -20 -60 -50 -60 {lab=vss}
N -50 -60 -50 200 {lab=vss}
N 220 -60 250 -60 {lab=vss}
N 250 -60 250 200 {lab=vss}
N -20 -30 -20 0 {lab=tail}
N 220 -30 220 0 {lab=tail}
N -20 0 220 0 {lab=tail}
N 100 0 100 30 {lab=tail}
N 60 60 20 60 {lab=vddl_ok}
N 100 90 100 200 {lab=vss}
N 100 60 130 60 {lab=vss}
N 130 60 130 200 {lab=vss}
N 220 -150 460 -150 {lab=right}
N 400 -150 400 -90 {lab=right}
N 360 -60 320 -60 {lab=vddl_low}
N 400 -30 400 200 {lab=vss}
N 400 -60 430 -60 {lab=vss}
N 430 -60 430 200 {lab=vss}
N 460 -90 460 200 {lab=vss}
N 620 -400 620 -330 {lab=vin}
N 620 -300 650 -300 {lab=vin}
N 650 -300 650 -400 {lab=vin}
N 580 -300 580 -60 {lab=left}
N 580 -180 540 -180 {lab=left}
N 620 -270 620 -90 {lab=out}
N 620 -180 680 -180 {lab=out}
N 620 -30 620 200 {lab=vss}
N 620 -60 650 -60 {lab=vss}
N 650 -60 650 200 {lab=vss}
N 880 -400 880 -330 {lab=vin}
N 880 -300 910 -300 {lab=vin}
N 910 -300 910 -400 {lab=vin}
N 840 -300 840 -60 {lab=right}
N 840 -180 800 -180 {lab=right}
N 880 -270 880 -90 {lab=out_b}
N 880 -180 940 -180 {lab=out_b}
N 880 -30 880 200 {lab=vss}
N 880 -60 910 -60 {lab=vss}
N 910 -60 910 200 {lab=vss}
N -220 340 650 340 {lab=vin}
N -220 820 700 820 {lab=vss}
N -140 340 -140 390 {lab=vin}
N -140 420 -110 420 {lab=vin}
N -110 420 -110 340 {lab=vin}
N -180 420 -220 420 {lab=vddl_ok}
N -140 450 -140 480 {lab=mid}
N -140 480 20 480 {lab=mid}
N 20 340 20 390 {lab=vin}
N 20 420 -10 420 {lab=vin}
N -10 420 -10 340 {lab=vin}
N 60 420 80 420 {lab=mid}
N 80 420 80 480 {lab=mid}
N 80 480 20 480 {lab=mid}
N 20 450 20 520 {lab=mid}
N 20 550 110 550 {lab=vin}
N 110 550 110 340 {lab=vin}
N -20 550 -20 690 {lab=vddl}
N -20 620 -80 620 {lab=vddl}
N 20 580 20 660 {lab=detect}
N 20 620 380 620 {lab=detect}
N 20 720 20 820 {lab=vss}
N 20 690 50 690 {lab=vss}
N 50 690 50 820 {lab=vss}
N 200 340 200 420 {lab=vin}
N 200 480 200 620 {lab=detect}
N 280 680 280 820 {lab=vss}
N 420 340 420 490 {lab=vin}
N 420 520 450 520 {lab=vin}
N 450 520 450 340 {lab=vin}
N 380 520 380 720 {lab=detect}
N 420 550 420 690 {lab=vddl_ok}
N 420 620 580 620 {lab=vddl_ok}
N 420 750 420 820 {lab=vss}
N 420 720 450 720 {lab=vss}
N 450 720 450 820 {lab=vss}
N 500 680 500 820 {lab=vss}
N 620 340 620 490 {lab=vin}
N 620 520 650 520 {lab=vin}
N 650 520 650 340 {lab=vin}
N 580 520 580 720 {lab=vddl_ok}
N 620 550 620 690 {lab=vddl_low}
N 620 620 760 620 {lab=vddl_low}
N 620 750 620 820 {lab=vss}
N 620 720 650 720 {lab=vss}
N 650 720 650 820 {lab=vss}
N 700 680 700 820 {lab=vss}
C {devices/iopin.sym} -500 -400 2 0 {name=p1 lab=vin}
C {devices/iopin.sym} -500 200 2 0 {name=p2 lab=vss}
C {devices/iopin.sym} -500 -320 2 0 {name=p3 lab=vddl}
C {devices/ipin.sym} -500 -160 0 0 {name=p4 lab=in}
C {devices/opin.sym} 680 -180 0 0 {name=p5 lab=out}
C {devices/opin.sym} 940 -180 0 0 {name=p6 lab=out_b}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 -240 0 0 {name=MPI
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {drives MN2 only} -340 -260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 -80 0 0 {name=MNI
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {minimum width} -440 -20 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} -280 -130 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
T {in_b route} -270 -130 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} -240 -160 2 0 {name=l1 sig_type=std_logic lab=in_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 1 {name=MP1
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {long L: weak against MN1 at
1.08 V gate drive, W_n/W_p = 4} -230 -370 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MP2
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {matched to MP1} 260 -370 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -60 0 1 {name=MN1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {flips the latch from 1.08 V
at ss, -20 C and vin 2.0 V} -240 -50 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 60 -60 2 0 {name=l2 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -60 0 0 {name=MN2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {matched to MN1} 260 -20 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 140 -60 0 0 {name=l3 sig_type=std_logic lab=in_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 60 0 0 {name=MNT
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {cuts both pull-downs while vddl
is low, so in cannot fight MFF} 140 100 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 40 0 0 0 {name=l4 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 60 0 0 {name=l5 sig_type=std_logic lab=vddl_ok}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -60 0 0 {name=MFF
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {forces out low while
vddl is low} 300 30 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l6 sig_type=std_logic lab=vddl_low}
C {sg13g2_pr/cap_cpara.sym} -120 -120 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
T {latch node route} -220 -110 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 460 -120 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
T {latch node route} 470 -120 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 100 -230 0 0 {name=l7 sig_type=std_logic lab=left}
C {devices/lab_wire.sym} 330 -150 0 0 {name=l8 sig_type=std_logic lab=right}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MPO
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {tens of fF
within 20 ns} 660 -370 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -60 0 0 {name=MNO
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {half of MPO
for even edges} 660 -20 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l9 sig_type=std_logic lab=left}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -300 0 0 {name=MPOB
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {tens of fF
within 20 ns} 920 -370 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -60 0 0 {name=MNOB
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {half of MPOB
for even edges} 920 -20 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 800 -180 0 0 {name=l10 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} -220 340 0 0 {name=l11 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -220 820 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 420 0 1 {name=MPD1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {diode: the stack stays in weak
inversion with vddl present} 100 390 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 420 0 0 {name=MPH
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {shorts MPD1 while vddl is low:
holds detect firmly, adds hysteresis} -360 500 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} -220 420 0 0 {name=l13 sig_type=std_logic lab=vddl_ok}
C {devices/lab_wire.sym} -60 480 0 0 {name=l14 sig_type=std_logic lab=mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 550 0 0 {name=MPD2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {pull-up that vddl turns off,
nA with vddl present} -200 560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 690 0 0 {name=MND
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {sets the trip: about 0.7 V
of vddl rising, 0.3 V falling} -200 720 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} -80 620 0 0 {name=l15 sig_type=std_logic lab=vddl}
C {sg13g2_pr/cap_cmim.sym} 200 450 0 0 {name=C1
model=cap_cmim
w=3u
l=3u
m=1
spiceprefix=X}
T {holds detect with vin while vin
rises first, before the pull-up acts} 210 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 280 650 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
T {detect route} 290 650 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 140 620 0 0 {name=l16 sig_type=std_logic lab=detect}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 520 0 0 {name=MPK
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {small inverter,
threshold near vin/2} 460 470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 720 0 0 {name=MNK
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {minimum width} 340 760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 500 650 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
T {vddl_ok route,
three loads} 510 650 0 0 0.2 0.2 {layer=8}
C {devices/lab_wire.sym} 540 620 0 0 {name=l17 sig_type=std_logic lab=vddl_ok}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 520 0 0 {name=MPL
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {drives MFF only} 660 490 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 720 0 0 {name=MNL
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {minimum width} 540 760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 700 650 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
T {vddl_low route} 710 650 0 0 0.2 0.2 {layer=8}
C {devices/lab_pin.sym} 760 620 2 0 {name=l18 sig_type=std_logic lab=vddl_low}
