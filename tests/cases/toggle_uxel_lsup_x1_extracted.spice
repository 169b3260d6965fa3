* Test input: a copy of build/extracted/uxel_lsup_x1.spice as 'signoff extract signoff/uxel.toml uxel_lsup_x1'
* wrote it on 2026-12-19 (git a52a5a3). Frozen so the tests run without a build; make bench uses the live file.
* uxel_lsup_x1, extracted by Magic
.subckt uxel_lsup_x1 IN OUT VDD VDDH VSS
X0 a x2 VSS VSS sg13_hv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.45u pre_layout=0
X1 x2 y1 VSS VSS sg13_lv_nmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X2 y1 IN VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X3 VDDH b a VDDH sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.4u pre_layout=0
X4 VDDH a b VDDH sg13_hv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.4u pre_layout=0
X5 OUT a VSS VSS sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u pre_layout=0
X6 y1 IN VDD VDD sg13_lv_pmos ad=0.255p pd=2.18u as=0.255p ps=2.18u w=0.75u l=0.13u pre_layout=0
X7 b y1 VSS VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X8 VDDH a OUT VDDH sg13_hv_pmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.4u pre_layout=0
X9 x2 y1 VDD VDD sg13_lv_pmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X10 VSS x2 a VSS sg13_hv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.45u pre_layout=0
Cw0 IN VDD 2.2285e-16
Cw1 IN VDDH 1.902e-17
Cw2 IN VSS 1.595e-16
Cw3 IN b 1.66e-18
Cw4 IN y1 5.62e-17
Cw5 OUT VDD 5.3497e-16
Cw6 OUT VDDH 1.056e-16
Cw7 OUT VSS 3.8547e-16
Cw8 OUT a 2.0045e-16
Cw9 OUT b 2.0469e-16
Cw10 OUT x2 2.02e-18
Cw11 OUT y1 2.583e-17
Cw12 VDD VDDH 1.8531e-16
Cw13 VDD VSS 4.0518e-16
Cw14 VDD a 8.674e-17
Cw15 VDD b 1.2757e-16
Cw16 VDD x2 2.274e-16
Cw17 VDD y1 6.0166e-16
Cw18 VDDH VSS 6.7854e-16
Cw19 VDDH a 5.4493e-16
Cw20 VDDH b 4.5324e-16
Cw21 VDDH x2 1.324e-17
Cw22 VDDH y1 7.078e-17
Cw23 VSS a 1.09166e-15
Cw24 VSS b 5.0123e-16
Cw25 VSS x2 7.315e-16
Cw26 VSS y1 8.627e-16
Cw27 a b 1.902e-16
Cw28 a x2 2.3321e-16
Cw29 a y1 1.8586e-16
Cw30 b y1 4.572e-17
Cw31 x2 y1 3.8833e-16
.ends uxel_lsup_x1
