* Schematic stand-in for uxel_isoand_x1 (Y = A & !ISO), a test input only, until the
* cell's extracted netlist (build/extracted/uxel_isoand_x1.spice) exists.
* Y = NOR(AN, ISO), AN = INV(A); lv devices on VDD, L 0.13 um.
.subckt uxel_isoand_x1 A ISO Y VDD VSS
* inverter: NMOS 0.5 um, PMOS 0.75 um
XMPI AN A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XMNI AN A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* NOR: NMOS 0.74 um each in parallel, PMOS 0.8 um each in series
XMP1 N1 AN VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMP2 Y ISO N1 VDD sg13_lv_pmos w=0.8u l=0.13u
XMN1 Y AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 Y ISO VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends uxel_isoand_x1
