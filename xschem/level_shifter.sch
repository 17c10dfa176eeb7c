v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
level_shifter.sch    vddl to vin level shifter with vddl detector
==============================================================} -700 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -650 -300 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -650 -250 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -650 -200 0 0 {name=p3 lab=vddl}
C {devices/ipin.sym} -650 -150 0 0 {name=p4 lab=in}
C {devices/opin.sym} -650 -100 0 0 {name=p5 lab=out}
C {devices/opin.sym} -650 -50 0 0 {name=p6 lab=out_b}
T {---- input inverter on vddl ----} -40 -380 0 0 0.3 0.3 {}
T {---- cross-coupled latch ----} 410 -380 0 0 0.3 0.3 {}
T {---- output inverters ----} 1360 -380 0 0 0.3 0.3 {}
T {---- vddl-present detector ----} -40 320 0 0 0.3 0.3 {}
T {---- estimated wire load ----} 1360 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPI
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 2 0 {name=l7 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 20 -170 2 0 {name=l8 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l9 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l10 sig_type=std_logic lab=vddl}
T {drives MN2 only} -40 -155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MNI
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 2 0 {name=l11 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 20 130 2 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l13 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 100 2 0 {name=l14 sig_type=std_logic lab=vss}
T {minimum width} -40 145 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -200 0 0 {name=MP1
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -230 2 0 {name=l15 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 470 -170 2 0 {name=l16 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 430 -200 0 0 {name=l17 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 470 -200 2 0 {name=l18 sig_type=std_logic lab=vin}
T {long L: weak against MN1 at
1.08 V gate drive, W_n/W_p = 4} 410 -155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=MP2
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -230 2 0 {name=l19 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 720 -170 2 0 {name=l20 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l21 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 720 -200 2 0 {name=l22 sig_type=std_logic lab=vin}
T {matched to MP1} 660 -155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 100 0 0 {name=MN1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 470 70 2 0 {name=l23 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 470 130 2 0 {name=l24 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 430 100 0 0 {name=l25 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 470 100 2 0 {name=l26 sig_type=std_logic lab=vss}
T {flips the latch from 1.08 V
at ss, -20 C and vin 2.0 V} 410 145 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MN2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 70 2 0 {name=l27 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 720 130 2 0 {name=l28 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 680 100 0 0 {name=l29 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 720 100 2 0 {name=l30 sig_type=std_logic lab=vss}
T {matched to MN1} 660 145 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 100 0 0 {name=MNT
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 970 70 2 0 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 970 130 2 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 100 0 0 {name=l33 sig_type=std_logic lab=vddl_ok}
C {devices/lab_pin.sym} 970 100 2 0 {name=l34 sig_type=std_logic lab=vss}
T {cuts both pull-downs while vddl
is low, so in cannot fight MFF} 910 145 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 100 0 0 {name=MFF
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1170 70 2 0 {name=l35 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1170 130 2 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1130 100 0 0 {name=l37 sig_type=std_logic lab=vddl_low}
C {devices/lab_pin.sym} 1170 100 2 0 {name=l38 sig_type=std_logic lab=vss}
T {forces out low while vddl is low} 1110 145 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 0 {name=MPO
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -230 2 0 {name=l39 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1420 -170 2 0 {name=l40 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l41 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1420 -200 2 0 {name=l42 sig_type=std_logic lab=vin}
T {tens of fF within 20 ns} 1360 -155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=MNO
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 70 2 0 {name=l43 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1420 130 2 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l45 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1420 100 2 0 {name=l46 sig_type=std_logic lab=vss}
T {half of MPO for even edges} 1360 145 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 -200 0 0 {name=MPOB
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 -230 2 0 {name=l47 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1670 -170 2 0 {name=l48 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 1630 -200 0 0 {name=l49 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1670 -200 2 0 {name=l50 sig_type=std_logic lab=vin}
T {tens of fF within 20 ns} 1610 -155 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 100 0 0 {name=MNOB
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 70 2 0 {name=l51 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 1670 130 2 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1630 100 0 0 {name=l53 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1670 100 2 0 {name=l54 sig_type=std_logic lab=vss}
T {half of MPOB for even edges} 1610 145 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MPD1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 450 2 0 {name=l55 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 510 2 0 {name=l56 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 480 0 0 {name=l57 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 480 2 0 {name=l58 sig_type=std_logic lab=vin}
T {diode: the stack stays in weak
inversion with vddl present} -40 525 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 480 0 0 {name=MPD2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 450 2 0 {name=l59 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 270 510 2 0 {name=l60 sig_type=std_logic lab=detect}
C {devices/lab_pin.sym} 230 480 0 0 {name=l61 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 270 480 2 0 {name=l62 sig_type=std_logic lab=vin}
T {pull-up that vddl turns off,
nA with vddl present} 210 525 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 780 0 0 {name=MND
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 750 2 0 {name=l63 sig_type=std_logic lab=detect}
C {devices/lab_pin.sym} 520 810 2 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 780 0 0 {name=l65 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 520 780 2 0 {name=l66 sig_type=std_logic lab=vss}
T {sets the trip: about 0.7 V
of vddl rising, 0.3 V falling} 460 825 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 480 0 0 {name=MPH
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 450 2 0 {name=l67 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 520 510 2 0 {name=l68 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 480 480 0 0 {name=l69 sig_type=std_logic lab=vddl_ok}
C {devices/lab_pin.sym} 520 480 2 0 {name=l70 sig_type=std_logic lab=vin}
T {shorts MPD1 while vddl is low:
holds detect firmly, adds hysteresis} 460 525 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 750 480 0 0 {name=C1
model=cap_cmim
w=3u
l=3u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 750 450 2 0 {name=l71 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 750 510 2 0 {name=l72 sig_type=std_logic lab=detect}
T {holds detect with vin while vin
rises first, before the pull-up acts} 710 525 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 480 0 0 {name=MPK
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 450 2 0 {name=l73 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1020 510 2 0 {name=l74 sig_type=std_logic lab=vddl_ok}
C {devices/lab_pin.sym} 980 480 0 0 {name=l75 sig_type=std_logic lab=detect}
C {devices/lab_pin.sym} 1020 480 2 0 {name=l76 sig_type=std_logic lab=vin}
T {small inverter, threshold near vin/2} 960 525 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 780 0 0 {name=MNK
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 750 2 0 {name=l77 sig_type=std_logic lab=vddl_ok}
C {devices/lab_pin.sym} 1020 810 2 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 780 0 0 {name=l79 sig_type=std_logic lab=detect}
C {devices/lab_pin.sym} 1020 780 2 0 {name=l80 sig_type=std_logic lab=vss}
T {minimum width} 960 825 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 480 0 0 {name=MPL
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 450 2 0 {name=l81 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1270 510 2 0 {name=l82 sig_type=std_logic lab=vddl_low}
C {devices/lab_pin.sym} 1230 480 0 0 {name=l83 sig_type=std_logic lab=vddl_ok}
C {devices/lab_pin.sym} 1270 480 2 0 {name=l84 sig_type=std_logic lab=vin}
T {drives MFF only} 1210 525 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 780 0 0 {name=MNL
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 750 2 0 {name=l85 sig_type=std_logic lab=vddl_low}
C {devices/lab_pin.sym} 1270 810 2 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1230 780 0 0 {name=l87 sig_type=std_logic lab=vddl_ok}
C {devices/lab_pin.sym} 1270 780 2 0 {name=l88 sig_type=std_logic lab=vss}
T {minimum width} 1210 825 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 1400 480 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1400 450 2 0 {name=l89 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 1400 510 2 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 480 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1600 450 2 0 {name=l91 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1600 510 2 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 480 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1800 450 2 0 {name=l93 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1800 510 2 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 480 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2000 450 2 0 {name=l95 sig_type=std_logic lab=detect}
C {devices/lab_pin.sym} 2000 510 2 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 480 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2200 450 2 0 {name=l97 sig_type=std_logic lab=vddl_ok}
C {devices/lab_pin.sym} 2200 510 2 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 480 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2400 450 2 0 {name=l99 sig_type=std_logic lab=vddl_low}
C {devices/lab_pin.sym} 2400 510 2 0 {name=l100 sig_type=std_logic lab=vss}
T {Generated by scripts/schematics/level_shifter.py. Edit the script, not this file.} -700 -440 0 0 0.25 0.25 {}
