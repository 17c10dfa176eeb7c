v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pass_device.sch --------------- PMOS pass device, 2 mm in 20 units} -400 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=gate}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=pass}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1
l=0.4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vin}
T {100 um unit of 20: gate 0.38 V at ss 1.6 V -20 C 20 mA; min L, ff 105 C leak 0.1 uA} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=MP2
l=0.4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 380 30 0 1 {name=l6 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 340 0 0 0 {name=l7 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MP3
l=0.4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 740 30 0 1 {name=l10 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=MP4
l=0.4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l14 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l15 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MP5
l=0.4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l17 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l18 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l19 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l20 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MP6
l=0.4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 290 0 1 {name=l22 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} -20 260 0 0 {name=l23 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 260 0 1 {name=l24 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 260 0 0 {name=MP7
l=0.4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 230 0 1 {name=l25 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 380 290 0 1 {name=l26 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 340 260 0 0 {name=l27 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 380 260 0 1 {name=l28 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 260 0 0 {name=MP8
l=0.4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 230 0 1 {name=l29 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 740 290 0 1 {name=l30 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 700 260 0 0 {name=l31 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 740 260 0 1 {name=l32 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 260 0 0 {name=MP9
l=0.4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l33 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1100 290 0 1 {name=l34 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l35 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1100 260 0 1 {name=l36 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 260 0 0 {name=MP10
l=0.4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l37 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1460 290 0 1 {name=l38 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l39 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1460 260 0 1 {name=l40 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MP11
l=0.4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 490 0 1 {name=l41 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 550 0 1 {name=l42 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} -20 520 0 0 {name=l43 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 520 0 1 {name=l44 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 520 0 0 {name=MP12
l=0.4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 490 0 1 {name=l45 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 380 550 0 1 {name=l46 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 340 520 0 0 {name=l47 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 380 520 0 1 {name=l48 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 520 0 0 {name=MP13
l=0.4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 490 0 1 {name=l49 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 740 550 0 1 {name=l50 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 700 520 0 0 {name=l51 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 740 520 0 1 {name=l52 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 520 0 0 {name=MP14
l=0.4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 490 0 1 {name=l53 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1100 550 0 1 {name=l54 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l55 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1100 520 0 1 {name=l56 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 520 0 0 {name=MP15
l=0.4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 490 0 1 {name=l57 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1460 550 0 1 {name=l58 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l59 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1460 520 0 1 {name=l60 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MP16
l=0.4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 750 0 1 {name=l61 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 810 0 1 {name=l62 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} -20 780 0 0 {name=l63 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 780 0 1 {name=l64 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 780 0 0 {name=MP17
l=0.4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 750 0 1 {name=l65 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 380 810 0 1 {name=l66 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 340 780 0 0 {name=l67 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 380 780 0 1 {name=l68 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 780 0 0 {name=MP18
l=0.4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 750 0 1 {name=l69 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 740 810 0 1 {name=l70 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 700 780 0 0 {name=l71 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 740 780 0 1 {name=l72 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 780 0 0 {name=MP19
l=0.4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 750 0 1 {name=l73 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1100 810 0 1 {name=l74 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l75 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1100 780 0 1 {name=l76 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 780 0 0 {name=MP20
l=0.4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 750 0 1 {name=l77 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1460 810 0 1 {name=l78 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l79 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1460 780 0 1 {name=l80 sig_type=std_logic lab=vin}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=CW1
model=cparasitic
C=300f
spiceprefix=X
}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l81 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l82 sig_type=std_logic lab=vin}
T {gate wire over the array} -60 1100 0 0 0.2 0.2 {}
