* Written by capstan from tests/cases/ldo.tcl; do not edit
.subckt cmp_p VOUT VTB D
XM D VTB VOUT VOUT sg13_lv_pmos w=0.5u l=1u ng=1
.ends cmp_p
.subckt cmp_n D VTBN VSS
XM D VTBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1
.ends cmp_n
.subckt cmp_x D VTBN S VSS
XMX D VTBN X VSS sg13_lv_nmos w=1u l=2u ng=1
XMY X S VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends cmp_x
.subckt drv_p OUT IN VIN
XM OUT IN VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
.ends drv_p
.subckt drv_n OUT IN VSS
XM OUT IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends drv_n
.subckt dbr_sw D G S VSS
XM D G S VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends dbr_sw
.subckt db_replicas VIN VSS VTB VTBN VDREF_H VDREF_L EN RH0 RH1 RH2 RH3 RL0 RL1 RL2 RL3
xpH0_0 VDREF_H VTB OH0 cmp_p
xpH0_1 VDREF_H VTB OH0 cmp_p
xpH0_2 VDREF_H VTB OH0 cmp_p
xpH0_3 VDREF_H VTB OH0 cmp_p
xpH0_4 VDREF_H VTB OH0 cmp_p
xpH0_5 VDREF_H VTB OH0 cmp_p
xpH0_6 VDREF_H VTB OH0 cmp_p
xpH0_7 VDREF_H VTB OH0 cmp_p
xpH0_8 VDREF_H VTB OH0 cmp_p
xpH0_9 VDREF_H VTB OH0 cmp_p
xpH0_10 VDREF_H VTB OH0 cmp_p
xpH0_11 VDREF_H VTB OH0 cmp_p
xeH0_0 OH0 EN DH0 VSS dbr_sw
xeH0_1 OH0 EN DH0 VSS dbr_sw
xeH0_2 OH0 EN DH0 VSS dbr_sw
xeH0_3 OH0 EN DH0 VSS dbr_sw
xeH0_4 OH0 EN DH0 VSS dbr_sw
xeH0_5 OH0 EN DH0 VSS dbr_sw
xeH0_6 OH0 EN DH0 VSS dbr_sw
xeH0_7 OH0 EN DH0 VSS dbr_sw
xnH0_0 DH0 VTBN VSS cmp_n
xnH0_1 DH0 VTBN VSS cmp_n
xnH0_2 DH0 VTBN VSS cmp_n
xnH0_3 DH0 VTBN VSS cmp_n
xxH0_0 DH0 VTBN VSS VSS cmp_x
xbaH0_0 XH0 OH0 VIN drv_p
xbcH0_0 XH0 EN MH0 VSS dbr_sw
xbdH0_0 MH0 OH0 VSS drv_n
xbaH0_1 XH0 OH0 VIN drv_p
xbcH0_1 XH0 EN MH0 VSS dbr_sw
xbdH0_1 MH0 OH0 VSS drv_n
xbaH0_2 XH0 OH0 VIN drv_p
xbcH0_2 XH0 EN MH0 VSS dbr_sw
xbdH0_2 MH0 OH0 VSS drv_n
xbaH0_3 XH0 OH0 VIN drv_p
xbcH0_3 XH0 EN MH0 VSS dbr_sw
xbdH0_3 MH0 OH0 VSS drv_n
xbbH0 XH0 EN VIN drv_p
xbeH0 RH0 XH0 VIN drv_p
xbfH0 RH0 XH0 VSS drv_n
xpH1_0 VDREF_H VTB OH1 cmp_p
xpH1_1 VDREF_H VTB OH1 cmp_p
xpH1_2 VDREF_H VTB OH1 cmp_p
xpH1_3 VDREF_H VTB OH1 cmp_p
xpH1_4 VDREF_H VTB OH1 cmp_p
xpH1_5 VDREF_H VTB OH1 cmp_p
xpH1_6 VDREF_H VTB OH1 cmp_p
xpH1_7 VDREF_H VTB OH1 cmp_p
xpH1_8 VDREF_H VTB OH1 cmp_p
xpH1_9 VDREF_H VTB OH1 cmp_p
xpH1_10 VDREF_H VTB OH1 cmp_p
xpH1_11 VDREF_H VTB OH1 cmp_p
xpH1_12 VDREF_H VTB OH1 cmp_p
xpH1_13 VDREF_H VTB OH1 cmp_p
xeH1_0 OH1 EN DH1 VSS dbr_sw
xeH1_1 OH1 EN DH1 VSS dbr_sw
xeH1_2 OH1 EN DH1 VSS dbr_sw
xeH1_3 OH1 EN DH1 VSS dbr_sw
xeH1_4 OH1 EN DH1 VSS dbr_sw
xeH1_5 OH1 EN DH1 VSS dbr_sw
xeH1_6 OH1 EN DH1 VSS dbr_sw
xeH1_7 OH1 EN DH1 VSS dbr_sw
xnH1_0 DH1 VTBN VSS cmp_n
xnH1_1 DH1 VTBN VSS cmp_n
xnH1_2 DH1 VTBN VSS cmp_n
xnH1_3 DH1 VTBN VSS cmp_n
xxH1_0 DH1 VTBN VSS VSS cmp_x
xbaH1_0 XH1 OH1 VIN drv_p
xbcH1_0 XH1 EN MH1 VSS dbr_sw
xbdH1_0 MH1 OH1 VSS drv_n
xbaH1_1 XH1 OH1 VIN drv_p
xbcH1_1 XH1 EN MH1 VSS dbr_sw
xbdH1_1 MH1 OH1 VSS drv_n
xbaH1_2 XH1 OH1 VIN drv_p
xbcH1_2 XH1 EN MH1 VSS dbr_sw
xbdH1_2 MH1 OH1 VSS drv_n
xbaH1_3 XH1 OH1 VIN drv_p
xbcH1_3 XH1 EN MH1 VSS dbr_sw
xbdH1_3 MH1 OH1 VSS drv_n
xbbH1 XH1 EN VIN drv_p
xbeH1 RH1 XH1 VIN drv_p
xbfH1 RH1 XH1 VSS drv_n
xpH2_0 VDREF_H VTB OH2 cmp_p
xpH2_1 VDREF_H VTB OH2 cmp_p
xpH2_2 VDREF_H VTB OH2 cmp_p
xpH2_3 VDREF_H VTB OH2 cmp_p
xpH2_4 VDREF_H VTB OH2 cmp_p
xpH2_5 VDREF_H VTB OH2 cmp_p
xpH2_6 VDREF_H VTB OH2 cmp_p
xpH2_7 VDREF_H VTB OH2 cmp_p
xpH2_8 VDREF_H VTB OH2 cmp_p
xpH2_9 VDREF_H VTB OH2 cmp_p
xpH2_10 VDREF_H VTB OH2 cmp_p
xpH2_11 VDREF_H VTB OH2 cmp_p
xpH2_12 VDREF_H VTB OH2 cmp_p
xpH2_13 VDREF_H VTB OH2 cmp_p
xpH2_14 VDREF_H VTB OH2 cmp_p
xpH2_15 VDREF_H VTB OH2 cmp_p
xpH2_16 VDREF_H VTB OH2 cmp_p
xeH2_0 OH2 EN DH2 VSS dbr_sw
xeH2_1 OH2 EN DH2 VSS dbr_sw
xeH2_2 OH2 EN DH2 VSS dbr_sw
xeH2_3 OH2 EN DH2 VSS dbr_sw
xeH2_4 OH2 EN DH2 VSS dbr_sw
xeH2_5 OH2 EN DH2 VSS dbr_sw
xeH2_6 OH2 EN DH2 VSS dbr_sw
xeH2_7 OH2 EN DH2 VSS dbr_sw
xnH2_0 DH2 VTBN VSS cmp_n
xnH2_1 DH2 VTBN VSS cmp_n
xnH2_2 DH2 VTBN VSS cmp_n
xnH2_3 DH2 VTBN VSS cmp_n
xxH2_0 DH2 VTBN VSS VSS cmp_x
xbaH2_0 XH2 OH2 VIN drv_p
xbcH2_0 XH2 EN MH2 VSS dbr_sw
xbdH2_0 MH2 OH2 VSS drv_n
xbaH2_1 XH2 OH2 VIN drv_p
xbcH2_1 XH2 EN MH2 VSS dbr_sw
xbdH2_1 MH2 OH2 VSS drv_n
xbaH2_2 XH2 OH2 VIN drv_p
xbcH2_2 XH2 EN MH2 VSS dbr_sw
xbdH2_2 MH2 OH2 VSS drv_n
xbaH2_3 XH2 OH2 VIN drv_p
xbcH2_3 XH2 EN MH2 VSS dbr_sw
xbdH2_3 MH2 OH2 VSS drv_n
xbbH2 XH2 EN VIN drv_p
xbeH2 RH2 XH2 VIN drv_p
xbfH2 RH2 XH2 VSS drv_n
xpH3_0 VDREF_H VTB OH3 cmp_p
xpH3_1 VDREF_H VTB OH3 cmp_p
xpH3_2 VDREF_H VTB OH3 cmp_p
xpH3_3 VDREF_H VTB OH3 cmp_p
xpH3_4 VDREF_H VTB OH3 cmp_p
xpH3_5 VDREF_H VTB OH3 cmp_p
xpH3_6 VDREF_H VTB OH3 cmp_p
xpH3_7 VDREF_H VTB OH3 cmp_p
xpH3_8 VDREF_H VTB OH3 cmp_p
xpH3_9 VDREF_H VTB OH3 cmp_p
xpH3_10 VDREF_H VTB OH3 cmp_p
xpH3_11 VDREF_H VTB OH3 cmp_p
xpH3_12 VDREF_H VTB OH3 cmp_p
xpH3_13 VDREF_H VTB OH3 cmp_p
xpH3_14 VDREF_H VTB OH3 cmp_p
xpH3_15 VDREF_H VTB OH3 cmp_p
xpH3_16 VDREF_H VTB OH3 cmp_p
xpH3_17 VDREF_H VTB OH3 cmp_p
xpH3_18 VDREF_H VTB OH3 cmp_p
xpH3_19 VDREF_H VTB OH3 cmp_p
xeH3_0 OH3 EN DH3 VSS dbr_sw
xeH3_1 OH3 EN DH3 VSS dbr_sw
xeH3_2 OH3 EN DH3 VSS dbr_sw
xeH3_3 OH3 EN DH3 VSS dbr_sw
xeH3_4 OH3 EN DH3 VSS dbr_sw
xeH3_5 OH3 EN DH3 VSS dbr_sw
xeH3_6 OH3 EN DH3 VSS dbr_sw
xeH3_7 OH3 EN DH3 VSS dbr_sw
xnH3_0 DH3 VTBN VSS cmp_n
xnH3_1 DH3 VTBN VSS cmp_n
xnH3_2 DH3 VTBN VSS cmp_n
xnH3_3 DH3 VTBN VSS cmp_n
xxH3_0 DH3 VTBN VSS VSS cmp_x
xbaH3_0 XH3 OH3 VIN drv_p
xbcH3_0 XH3 EN MH3 VSS dbr_sw
xbdH3_0 MH3 OH3 VSS drv_n
xbaH3_1 XH3 OH3 VIN drv_p
xbcH3_1 XH3 EN MH3 VSS dbr_sw
xbdH3_1 MH3 OH3 VSS drv_n
xbaH3_2 XH3 OH3 VIN drv_p
xbcH3_2 XH3 EN MH3 VSS dbr_sw
xbdH3_2 MH3 OH3 VSS drv_n
xbaH3_3 XH3 OH3 VIN drv_p
xbcH3_3 XH3 EN MH3 VSS dbr_sw
xbdH3_3 MH3 OH3 VSS drv_n
xbbH3 XH3 EN VIN drv_p
xbeH3 RH3 XH3 VIN drv_p
xbfH3 RH3 XH3 VSS drv_n
xpL0_0 VDREF_L VTB OL0 cmp_p
xpL0_1 VDREF_L VTB OL0 cmp_p
xpL0_2 VDREF_L VTB OL0 cmp_p
xpL0_3 VDREF_L VTB OL0 cmp_p
xpL0_4 VDREF_L VTB OL0 cmp_p
xpL0_5 VDREF_L VTB OL0 cmp_p
xpL0_6 VDREF_L VTB OL0 cmp_p
xpL0_7 VDREF_L VTB OL0 cmp_p
xpL0_8 VDREF_L VTB OL0 cmp_p
xpL0_9 VDREF_L VTB OL0 cmp_p
xpL0_10 VDREF_L VTB OL0 cmp_p
xpL0_11 VDREF_L VTB OL0 cmp_p
xeL0_0 OL0 EN DL0 VSS dbr_sw
xeL0_1 OL0 EN DL0 VSS dbr_sw
xeL0_2 OL0 EN DL0 VSS dbr_sw
xeL0_3 OL0 EN DL0 VSS dbr_sw
xeL0_4 OL0 EN DL0 VSS dbr_sw
xeL0_5 OL0 EN DL0 VSS dbr_sw
xeL0_6 OL0 EN DL0 VSS dbr_sw
xeL0_7 OL0 EN DL0 VSS dbr_sw
xnL0_0 DL0 VTBN VSS cmp_n
xnL0_1 DL0 VTBN VSS cmp_n
xnL0_2 DL0 VTBN VSS cmp_n
xnL0_3 DL0 VTBN VSS cmp_n
xxL0_0 DL0 VTBN VSS VSS cmp_x
xbaL0_0 XL0 OL0 VIN drv_p
xbcL0_0 XL0 EN ML0 VSS dbr_sw
xbdL0_0 ML0 OL0 VSS drv_n
xbaL0_1 XL0 OL0 VIN drv_p
xbcL0_1 XL0 EN ML0 VSS dbr_sw
xbdL0_1 ML0 OL0 VSS drv_n
xbaL0_2 XL0 OL0 VIN drv_p
xbcL0_2 XL0 EN ML0 VSS dbr_sw
xbdL0_2 ML0 OL0 VSS drv_n
xbaL0_3 XL0 OL0 VIN drv_p
xbcL0_3 XL0 EN ML0 VSS dbr_sw
xbdL0_3 ML0 OL0 VSS drv_n
xbbL0 XL0 EN VIN drv_p
xbeL0 RL0 XL0 VIN drv_p
xbfL0 RL0 XL0 VSS drv_n
xpL1_0 VDREF_L VTB OL1 cmp_p
xpL1_1 VDREF_L VTB OL1 cmp_p
xpL1_2 VDREF_L VTB OL1 cmp_p
xpL1_3 VDREF_L VTB OL1 cmp_p
xpL1_4 VDREF_L VTB OL1 cmp_p
xpL1_5 VDREF_L VTB OL1 cmp_p
xpL1_6 VDREF_L VTB OL1 cmp_p
xpL1_7 VDREF_L VTB OL1 cmp_p
xpL1_8 VDREF_L VTB OL1 cmp_p
xpL1_9 VDREF_L VTB OL1 cmp_p
xpL1_10 VDREF_L VTB OL1 cmp_p
xpL1_11 VDREF_L VTB OL1 cmp_p
xpL1_12 VDREF_L VTB OL1 cmp_p
xpL1_13 VDREF_L VTB OL1 cmp_p
xeL1_0 OL1 EN DL1 VSS dbr_sw
xeL1_1 OL1 EN DL1 VSS dbr_sw
xeL1_2 OL1 EN DL1 VSS dbr_sw
xeL1_3 OL1 EN DL1 VSS dbr_sw
xeL1_4 OL1 EN DL1 VSS dbr_sw
xeL1_5 OL1 EN DL1 VSS dbr_sw
xeL1_6 OL1 EN DL1 VSS dbr_sw
xeL1_7 OL1 EN DL1 VSS dbr_sw
xnL1_0 DL1 VTBN VSS cmp_n
xnL1_1 DL1 VTBN VSS cmp_n
xnL1_2 DL1 VTBN VSS cmp_n
xnL1_3 DL1 VTBN VSS cmp_n
xxL1_0 DL1 VTBN VSS VSS cmp_x
xbaL1_0 XL1 OL1 VIN drv_p
xbcL1_0 XL1 EN ML1 VSS dbr_sw
xbdL1_0 ML1 OL1 VSS drv_n
xbaL1_1 XL1 OL1 VIN drv_p
xbcL1_1 XL1 EN ML1 VSS dbr_sw
xbdL1_1 ML1 OL1 VSS drv_n
xbaL1_2 XL1 OL1 VIN drv_p
xbcL1_2 XL1 EN ML1 VSS dbr_sw
xbdL1_2 ML1 OL1 VSS drv_n
xbaL1_3 XL1 OL1 VIN drv_p
xbcL1_3 XL1 EN ML1 VSS dbr_sw
xbdL1_3 ML1 OL1 VSS drv_n
xbbL1 XL1 EN VIN drv_p
xbeL1 RL1 XL1 VIN drv_p
xbfL1 RL1 XL1 VSS drv_n
xpL2_0 VDREF_L VTB OL2 cmp_p
xpL2_1 VDREF_L VTB OL2 cmp_p
xpL2_2 VDREF_L VTB OL2 cmp_p
xpL2_3 VDREF_L VTB OL2 cmp_p
xpL2_4 VDREF_L VTB OL2 cmp_p
xpL2_5 VDREF_L VTB OL2 cmp_p
xpL2_6 VDREF_L VTB OL2 cmp_p
xpL2_7 VDREF_L VTB OL2 cmp_p
xpL2_8 VDREF_L VTB OL2 cmp_p
xpL2_9 VDREF_L VTB OL2 cmp_p
xpL2_10 VDREF_L VTB OL2 cmp_p
xpL2_11 VDREF_L VTB OL2 cmp_p
xpL2_12 VDREF_L VTB OL2 cmp_p
xpL2_13 VDREF_L VTB OL2 cmp_p
xpL2_14 VDREF_L VTB OL2 cmp_p
xpL2_15 VDREF_L VTB OL2 cmp_p
xpL2_16 VDREF_L VTB OL2 cmp_p
xeL2_0 OL2 EN DL2 VSS dbr_sw
xeL2_1 OL2 EN DL2 VSS dbr_sw
xeL2_2 OL2 EN DL2 VSS dbr_sw
xeL2_3 OL2 EN DL2 VSS dbr_sw
xeL2_4 OL2 EN DL2 VSS dbr_sw
xeL2_5 OL2 EN DL2 VSS dbr_sw
xeL2_6 OL2 EN DL2 VSS dbr_sw
xeL2_7 OL2 EN DL2 VSS dbr_sw
xnL2_0 DL2 VTBN VSS cmp_n
xnL2_1 DL2 VTBN VSS cmp_n
xnL2_2 DL2 VTBN VSS cmp_n
xnL2_3 DL2 VTBN VSS cmp_n
xxL2_0 DL2 VTBN VSS VSS cmp_x
xbaL2_0 XL2 OL2 VIN drv_p
xbcL2_0 XL2 EN ML2 VSS dbr_sw
xbdL2_0 ML2 OL2 VSS drv_n
xbaL2_1 XL2 OL2 VIN drv_p
xbcL2_1 XL2 EN ML2 VSS dbr_sw
xbdL2_1 ML2 OL2 VSS drv_n
xbaL2_2 XL2 OL2 VIN drv_p
xbcL2_2 XL2 EN ML2 VSS dbr_sw
xbdL2_2 ML2 OL2 VSS drv_n
xbaL2_3 XL2 OL2 VIN drv_p
xbcL2_3 XL2 EN ML2 VSS dbr_sw
xbdL2_3 ML2 OL2 VSS drv_n
xbbL2 XL2 EN VIN drv_p
xbeL2 RL2 XL2 VIN drv_p
xbfL2 RL2 XL2 VSS drv_n
xpL3_0 VDREF_L VTB OL3 cmp_p
xpL3_1 VDREF_L VTB OL3 cmp_p
xpL3_2 VDREF_L VTB OL3 cmp_p
xpL3_3 VDREF_L VTB OL3 cmp_p
xpL3_4 VDREF_L VTB OL3 cmp_p
xpL3_5 VDREF_L VTB OL3 cmp_p
xpL3_6 VDREF_L VTB OL3 cmp_p
xpL3_7 VDREF_L VTB OL3 cmp_p
xpL3_8 VDREF_L VTB OL3 cmp_p
xpL3_9 VDREF_L VTB OL3 cmp_p
xpL3_10 VDREF_L VTB OL3 cmp_p
xpL3_11 VDREF_L VTB OL3 cmp_p
xpL3_12 VDREF_L VTB OL3 cmp_p
xpL3_13 VDREF_L VTB OL3 cmp_p
xpL3_14 VDREF_L VTB OL3 cmp_p
xpL3_15 VDREF_L VTB OL3 cmp_p
xpL3_16 VDREF_L VTB OL3 cmp_p
xpL3_17 VDREF_L VTB OL3 cmp_p
xpL3_18 VDREF_L VTB OL3 cmp_p
xpL3_19 VDREF_L VTB OL3 cmp_p
xeL3_0 OL3 EN DL3 VSS dbr_sw
xeL3_1 OL3 EN DL3 VSS dbr_sw
xeL3_2 OL3 EN DL3 VSS dbr_sw
xeL3_3 OL3 EN DL3 VSS dbr_sw
xeL3_4 OL3 EN DL3 VSS dbr_sw
xeL3_5 OL3 EN DL3 VSS dbr_sw
xeL3_6 OL3 EN DL3 VSS dbr_sw
xeL3_7 OL3 EN DL3 VSS dbr_sw
xnL3_0 DL3 VTBN VSS cmp_n
xnL3_1 DL3 VTBN VSS cmp_n
xnL3_2 DL3 VTBN VSS cmp_n
xnL3_3 DL3 VTBN VSS cmp_n
xxL3_0 DL3 VTBN VSS VSS cmp_x
xbaL3_0 XL3 OL3 VIN drv_p
xbcL3_0 XL3 EN ML3 VSS dbr_sw
xbdL3_0 ML3 OL3 VSS drv_n
xbaL3_1 XL3 OL3 VIN drv_p
xbcL3_1 XL3 EN ML3 VSS dbr_sw
xbdL3_1 ML3 OL3 VSS drv_n
xbaL3_2 XL3 OL3 VIN drv_p
xbcL3_2 XL3 EN ML3 VSS dbr_sw
xbdL3_2 ML3 OL3 VSS drv_n
xbaL3_3 XL3 OL3 VIN drv_p
xbcL3_3 XL3 EN ML3 VSS dbr_sw
xbdL3_3 ML3 OL3 VSS drv_n
xbbL3 XL3 EN VIN drv_p
xbeL3 RL3 XL3 VIN drv_p
xbfL3 RL3 XL3 VSS drv_n
.ends db_replicas
