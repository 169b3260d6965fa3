v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {uxel_lsup_x1: 1.2 V to 3.3 V up-shifter, OUT = IN} -160 -340 0 0 0.5 0.5 {}
T {IN on VDD (1.2 V), OUT on VDDH (3.3 V). Pin order: IN OUT VDD VDDH VSS.} -160 -290 0 0 0.3 0.3 {}
T {input inverters (VDD)} -100 180 0 0 0.3 0.3 {}
T {cross-coupled latch (VDDH)} 560 180 0 0 0.3 0.3 {}
T {output inverter (VDDH)} 960 180 0 0 0.3 0.3 {}
T {keepers KA, KB (CDL: MKA, MKB) hold A and B at the rails while VDD is off} 560 210 0 0 0.25 0.25 {}
T {PA, PB, OP (CDL: MPA, MPB, MOP) are sg13_hv_pmos at L = 0.40 um,
the kit's minimum for sg13_hv_pmos.
Reason: at L = 0.40 um the latch and output PMOS fit in two rows
of the VDDH NWell island above the VDD rail.} 560 -290 0 0 0.25 0.25 {}
T {Device names carry no leading M: the kit's lvs_format adds it (I1N is MI1N in the CDL).} -160 240 0 0 0.25 0.25 {}
N -160 -120 430 -120 {lab=VDD}
N 590 -160 1140 -160 {lab=VDDH}
N -160 120 1070 120 {lab=VSS}
N -160 0 -20 0 {lab=IN}
N -20 -60 -20 0 {lab=IN}
N -20 0 -20 60 {lab=IN}
N 20 -120 20 -90 {lab=VDD}
N 20 -60 30 -60 {lab=VDD}
N 30 -120 30 -60 {lab=VDD}
N 20 -30 20 0 {lab=Y1}
N 20 0 20 30 {lab=Y1}
N 20 0 80 0 {lab=Y1}
N 20 90 20 120 {lab=VSS}
N 20 60 30 60 {lab=VSS}
N 30 60 30 120 {lab=VSS}
N 300 0 380 0 {lab=Y1}
N 380 -60 380 0 {lab=Y1}
N 380 0 380 60 {lab=Y1}
N 420 -120 420 -90 {lab=VDD}
N 420 -60 430 -60 {lab=VDD}
N 430 -120 430 -60 {lab=VDD}
N 420 -30 420 0 {lab=X2}
N 420 0 420 30 {lab=X2}
N 420 90 420 120 {lab=VSS}
N 420 60 430 60 {lab=VSS}
N 430 60 430 120 {lab=VSS}
N 420 0 480 0 {lab=X2}
N 480 0 540 0 {lab=X2}
N 540 0 540 60 {lab=X2}
N 540 60 560 60 {lab=X2}
N 600 -160 600 -90 {lab=VDDH}
N 600 -60 590 -60 {lab=VDDH}
N 590 -160 590 -60 {lab=VDDH}
N 600 -30 600 0 {lab=A}
N 600 0 600 30 {lab=A}
N 600 90 600 120 {lab=VSS}
N 600 60 610 60 {lab=VSS}
N 610 60 610 120 {lab=VSS}
N 800 -160 800 -90 {lab=VDDH}
N 800 -60 810 -60 {lab=VDDH}
N 810 -160 810 -60 {lab=VDDH}
N 800 -30 800 0 {lab=B}
N 800 0 800 30 {lab=B}
N 800 90 800 120 {lab=VSS}
N 800 60 790 60 {lab=VSS}
N 790 60 790 120 {lab=VSS}
N 600 0 640 0 {lab=A}
N 640 0 680 0 {lab=A}
N 680 0 720 -60 {lab=A}
N 720 -60 760 -60 {lab=A}
N 800 0 760 0 {lab=B}
N 760 0 720 0 {lab=B}
N 720 0 680 -60 {lab=B}
N 680 -60 640 -60 {lab=B}
N 840 60 880 60 {lab=Y1}
N 640 0 640 30 {lab=A}
N 640 30 680 30 {lab=A}
N 680 30 720 60 {lab=A}
N 760 0 760 30 {lab=B}
N 760 30 720 30 {lab=B}
N 720 30 680 60 {lab=B}
N 640 90 640 120 {lab=VSS}
N 640 60 630 60 {lab=VSS}
N 630 60 630 120 {lab=VSS}
N 760 90 760 120 {lab=VSS}
N 760 60 770 60 {lab=VSS}
N 770 60 770 120 {lab=VSS}
N 980 0 1020 0 {lab=A}
N 1020 -60 1020 0 {lab=A}
N 1020 0 1020 60 {lab=A}
N 1060 -160 1060 -90 {lab=VDDH}
N 1060 -60 1070 -60 {lab=VDDH}
N 1070 -160 1070 -60 {lab=VDDH}
N 1060 -30 1060 0 {lab=OUT}
N 1060 0 1060 30 {lab=OUT}
N 1060 0 1140 0 {lab=OUT}
N 1060 90 1060 120 {lab=VSS}
N 1060 60 1070 60 {lab=VSS}
N 1070 60 1070 120 {lab=VSS}
C {ipin.sym} -160 0 0 0 {name=p1 lab=IN}
C {opin.sym} 1140 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} -160 -120 0 1 {name=p3 lab=VDD}
C {iopin.sym} 1140 -160 0 0 {name=p4 lab=VDDH}
C {iopin.sym} -160 120 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} 80 0 2 0 {name=l1 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 300 0 0 0 {name=l3 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 480 0 0 0 {name=l4 sig_type=std_logic lab=X2}
C {lab_pin.sym} 640 0 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 760 0 2 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 880 60 2 0 {name=l7 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 980 0 0 0 {name=l8 sig_type=std_logic lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=J0P
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=J0N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=I1P
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=I1N
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -60 0 1 {name=PA
l=0.40u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 60 0 0 {name=NA
l=0.45u
w=3.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -60 0 0 {name=PB
l=0.40u
w=0.15u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 60 0 1 {name=NB
l=0.45u
w=2.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 60 0 1 {name=KA
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 60 0 0 {name=KB
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -60 0 0 {name=OP
l=0.40u
w=0.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 60 0 0 {name=ON
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
