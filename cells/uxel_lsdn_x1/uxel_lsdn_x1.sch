v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {uxel_lsdn_x1: 3.3 V to 1.2 V down-shifter, OUT = IN} -160 -340 0 0 0.5 0.5 {}
T {IN swings 0 to VDDH (3.3 V); the cell has no VDDH pin. OUT on VDD (1.2 V). Pin order: IN OUT VDD VSS.} -160 -290 0 0 0.3 0.3 {}
T {input inverter, hv gates (VDD)} -100 180 0 0 0.3 0.3 {}
T {output inverter (VDD)} 340 180 0 0 0.3 0.3 {}
T {HN and HP are thick-oxide (sg13_hv_*) because their gates see IN up to VDDH;
the input stage runs on VDD and trips near 0.6 V.} -160 -240 0 0 0.25 0.25 {}
T {Device names carry no leading M: the kit's lvs_format adds it (HN is MHN in the CDL).} -160 240 0 0 0.25 0.25 {}
N -160 -120 430 -120 {lab=VDD}
N -160 120 430 120 {lab=VSS}
N -160 0 -20 0 {lab=IN}
N -20 -60 -20 0 {lab=IN}
N -20 0 -20 60 {lab=IN}
N 20 -120 20 -90 {lab=VDD}
N 20 -60 30 -60 {lab=VDD}
N 30 -120 30 -60 {lab=VDD}
N 20 -30 20 0 {lab=INB}
N 20 0 20 30 {lab=INB}
N 20 0 80 0 {lab=INB}
N 20 90 20 120 {lab=VSS}
N 20 60 30 60 {lab=VSS}
N 30 60 30 120 {lab=VSS}
N 300 0 380 0 {lab=INB}
N 380 -60 380 0 {lab=INB}
N 380 0 380 60 {lab=INB}
N 420 -120 420 -90 {lab=VDD}
N 420 -60 430 -60 {lab=VDD}
N 430 -120 430 -60 {lab=VDD}
N 420 -30 420 0 {lab=OUT}
N 420 0 420 30 {lab=OUT}
N 420 0 540 0 {lab=OUT}
N 420 90 420 120 {lab=VSS}
N 420 60 430 60 {lab=VSS}
N 430 60 430 120 {lab=VSS}
C {ipin.sym} -160 0 0 0 {name=p1 lab=IN}
C {opin.sym} 540 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} -160 -120 0 1 {name=p3 lab=VDD}
C {iopin.sym} -160 120 0 1 {name=p4 lab=VSS}
C {lab_pin.sym} 80 0 2 0 {name=l1 sig_type=std_logic lab=INB}
C {lab_pin.sym} 300 0 0 0 {name=l2 sig_type=std_logic lab=INB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=HP
l=0.45u
w=1.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=HN
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=LP
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=LN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
