v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {uxel_isoand_x1: isolation AND, Y = A & !ISO} -160 -420 0 0 0.5 0.5 {}
T {A, ISO and Y on VDD (1.2 V); ISO = 1 clamps Y to 0. Pin order: A ISO Y VDD VSS.} -160 -370 0 0 0.3 0.3 {}
T {Built as AN = !A, then Y = NOR(AN, ISO). All devices are lv (sg13_lv_*).} -160 -330 0 0 0.25 0.25 {}
T {input inverter, AN = !A (VDD)} -100 240 0 0 0.3 0.3 {}
T {NOR, Y = !(AN | ISO) (VDD)} 340 240 0 0 0.3 0.3 {}
T {Device names carry no leading M: the kit's lvs_format adds it (N1 is MN1 in the CDL).} -160 300 0 0 0.25 0.25 {}
N -160 -200 430 -200 {lab=VDD}
N -160 120 500 120 {lab=VSS}
N -160 0 -20 0 {lab=A}
N -20 -60 -20 0 {lab=A}
N -20 0 -20 60 {lab=A}
N 20 -200 20 -90 {lab=VDD}
N 20 -60 30 -60 {lab=VDD}
N 30 -200 30 -60 {lab=VDD}
N 20 -30 20 0 {lab=AN}
N 20 0 20 30 {lab=AN}
N 20 0 80 0 {lab=AN}
N 20 90 20 120 {lab=VSS}
N 20 60 30 60 {lab=VSS}
N 30 60 30 120 {lab=VSS}
N -160 180 -100 180 {lab=ISO}
N 300 0 380 0 {lab=AN}
N 380 -60 380 0 {lab=AN}
N 380 0 380 60 {lab=AN}
N 340 -140 380 -140 {lab=ISO}
N 420 -200 420 -170 {lab=VDD}
N 420 -140 430 -140 {lab=VDD}
N 430 -200 430 -140 {lab=VDD}
N 420 -110 420 -100 {lab=PM}
N 420 -100 420 -90 {lab=PM}
N 420 -100 460 -100 {lab=PM}
N 420 -60 440 -60 {lab=VDD}
N 420 -30 420 0 {lab=Y}
N 420 0 420 30 {lab=Y}
N 420 0 500 0 {lab=Y}
N 500 0 500 30 {lab=Y}
N 500 0 620 0 {lab=Y}
N 420 90 420 120 {lab=VSS}
N 420 60 430 60 {lab=VSS}
N 430 60 430 120 {lab=VSS}
N 500 90 500 120 {lab=VSS}
N 500 60 490 60 {lab=VSS}
N 490 60 490 120 {lab=VSS}
N 540 60 580 60 {lab=ISO}
C {ipin.sym} -160 0 0 0 {name=p1 lab=A}
C {ipin.sym} -160 180 0 0 {name=p2 lab=ISO}
C {opin.sym} 620 0 0 0 {name=p3 lab=Y}
C {iopin.sym} -160 -200 0 1 {name=p4 lab=VDD}
C {iopin.sym} -160 120 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} 80 0 2 0 {name=l1 sig_type=std_logic lab=AN}
C {lab_pin.sym} 300 0 0 0 {name=l2 sig_type=std_logic lab=AN}
C {lab_pin.sym} -100 180 2 0 {name=l3 sig_type=std_logic lab=ISO}
C {lab_pin.sym} 340 -140 0 0 {name=l4 sig_type=std_logic lab=ISO}
C {lab_pin.sym} 580 60 2 0 {name=l5 sig_type=std_logic lab=ISO}
C {lab_pin.sym} 460 -100 2 0 {name=l6 sig_type=std_logic lab=PM}
C {lab_pin.sym} 440 -60 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=PA
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=NA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=N1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 60 0 1 {name=N2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -140 0 0 {name=P2
l=0.13u
w=1.04u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=P1
l=0.13u
w=1.04u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
