* affc_pair: NMOS input pair of the AFFC first stage, common centroid in two rows
* Row 1 is MD1 M1 M2 M2 M1 MD2 and row 2 is MD3 M2 M1 M1 M2 MD4.

.subckt affc_pair INP INN D1 D2 TAIL VSS
XM1_1 D1 INP TAIL VSS sg13_lv_nmos w=5u l=1u ng=1
XM1_2 D1 INP TAIL VSS sg13_lv_nmos w=5u l=1u ng=1
XM1_3 D1 INP TAIL VSS sg13_lv_nmos w=5u l=1u ng=1
XM1_4 D1 INP TAIL VSS sg13_lv_nmos w=5u l=1u ng=1
XM2_1 D2 INN TAIL VSS sg13_lv_nmos w=5u l=1u ng=1
XM2_2 D2 INN TAIL VSS sg13_lv_nmos w=5u l=1u ng=1
XM2_3 D2 INN TAIL VSS sg13_lv_nmos w=5u l=1u ng=1
XM2_4 D2 INN TAIL VSS sg13_lv_nmos w=5u l=1u ng=1

* dummies at the row ends, every terminal on VSS
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=5u l=1u ng=1
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=5u l=1u ng=1
XMD3 VSS VSS VSS VSS sg13_lv_nmos w=5u l=1u ng=1
XMD4 VSS VSS VSS VSS sg13_lv_nmos w=5u l=1u ng=1
.ends affc_pair
