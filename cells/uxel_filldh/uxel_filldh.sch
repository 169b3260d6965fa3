v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {uxel_filldh: fill cell, double height} -160 -200 0 0 0.5 0.5 {}
T {No devices. Fill: rails and the VDD NWell band only, no Activ.
The subcircuit has pins VDD VSS and no elements.} -160 -140 0 0 0.3 0.3 {}
N -120 -40 40 -40 {lab=VDD}
N -120 40 40 40 {lab=VSS}
C {iopin.sym} -120 -40 0 1 {name=p1 lab=VDD}
C {iopin.sym} -120 40 0 1 {name=p2 lab=VSS}
C {lab_pin.sym} 40 -40 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 40 2 0 {name=l2 sig_type=std_logic lab=VSS}
