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
.subckt tpm_leg VAREF VTB Q VSS
XM X VTB VAREF VAREF sg13_lv_pmos w=0.5u l=2u ng=1
XS X Q VTB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends tpm_leg
.subckt tpm_fine VAREF VTB Q VSS
XM X VTB VAREF VAREF sg13_lv_pmos w=0.5u l=80u ng=1
XS X Q VTB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends tpm_fine
.subckt quantizer VOUT VAREF VTB VTBN VSS Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 S0 S1 S2 S3 C0 C1 C2 C3
xp0_0 VOUT VTB C0 cmp_p
xp0_1 VOUT VTB C0 cmp_p
xp0_2 VOUT VTB C0 cmp_p
xp0_3 VOUT VTB C0 cmp_p
xp0_4 VOUT VTB C0 cmp_p
xp0_5 VOUT VTB C0 cmp_p
xp0_6 VOUT VTB C0 cmp_p
xp0_7 VOUT VTB C0 cmp_p
xp0_8 VOUT VTB C0 cmp_p
xp0_9 VOUT VTB C0 cmp_p
xp0_10 VOUT VTB C0 cmp_p
xp0_11 VOUT VTB C0 cmp_p
xn0_0 C0 VTBN VSS cmp_n
xn0_1 C0 VTBN VSS cmp_n
xn0_2 C0 VTBN VSS cmp_n
xn0_3 C0 VTBN VSS cmp_n
xx0_0 C0 VTBN S0 VSS cmp_x
xp1_0 VOUT VTB C1 cmp_p
xp1_1 VOUT VTB C1 cmp_p
xp1_2 VOUT VTB C1 cmp_p
xp1_3 VOUT VTB C1 cmp_p
xp1_4 VOUT VTB C1 cmp_p
xp1_5 VOUT VTB C1 cmp_p
xp1_6 VOUT VTB C1 cmp_p
xp1_7 VOUT VTB C1 cmp_p
xp1_8 VOUT VTB C1 cmp_p
xp1_9 VOUT VTB C1 cmp_p
xp1_10 VOUT VTB C1 cmp_p
xp1_11 VOUT VTB C1 cmp_p
xp1_12 VOUT VTB C1 cmp_p
xp1_13 VOUT VTB C1 cmp_p
xn1_0 C1 VTBN VSS cmp_n
xn1_1 C1 VTBN VSS cmp_n
xn1_2 C1 VTBN VSS cmp_n
xn1_3 C1 VTBN VSS cmp_n
xx1_0 C1 VTBN S1 VSS cmp_x
xp2_0 VOUT VTB C2 cmp_p
xp2_1 VOUT VTB C2 cmp_p
xp2_2 VOUT VTB C2 cmp_p
xp2_3 VOUT VTB C2 cmp_p
xp2_4 VOUT VTB C2 cmp_p
xp2_5 VOUT VTB C2 cmp_p
xp2_6 VOUT VTB C2 cmp_p
xp2_7 VOUT VTB C2 cmp_p
xp2_8 VOUT VTB C2 cmp_p
xp2_9 VOUT VTB C2 cmp_p
xp2_10 VOUT VTB C2 cmp_p
xp2_11 VOUT VTB C2 cmp_p
xp2_12 VOUT VTB C2 cmp_p
xp2_13 VOUT VTB C2 cmp_p
xp2_14 VOUT VTB C2 cmp_p
xp2_15 VOUT VTB C2 cmp_p
xp2_16 VOUT VTB C2 cmp_p
xn2_0 C2 VTBN VSS cmp_n
xn2_1 C2 VTBN VSS cmp_n
xn2_2 C2 VTBN VSS cmp_n
xn2_3 C2 VTBN VSS cmp_n
xx2_0 C2 VTBN S2 VSS cmp_x
xp3_0 VOUT VTB C3 cmp_p
xp3_1 VOUT VTB C3 cmp_p
xp3_2 VOUT VTB C3 cmp_p
xp3_3 VOUT VTB C3 cmp_p
xp3_4 VOUT VTB C3 cmp_p
xp3_5 VOUT VTB C3 cmp_p
xp3_6 VOUT VTB C3 cmp_p
xp3_7 VOUT VTB C3 cmp_p
xp3_8 VOUT VTB C3 cmp_p
xp3_9 VOUT VTB C3 cmp_p
xp3_10 VOUT VTB C3 cmp_p
xp3_11 VOUT VTB C3 cmp_p
xp3_12 VOUT VTB C3 cmp_p
xp3_13 VOUT VTB C3 cmp_p
xp3_14 VOUT VTB C3 cmp_p
xp3_15 VOUT VTB C3 cmp_p
xp3_16 VOUT VTB C3 cmp_p
xp3_17 VOUT VTB C3 cmp_p
xp3_18 VOUT VTB C3 cmp_p
xp3_19 VOUT VTB C3 cmp_p
xn3_0 C3 VTBN VSS cmp_n
xn3_1 C3 VTBN VSS cmp_n
xn3_2 C3 VTBN VSS cmp_n
xn3_3 C3 VTBN VSS cmp_n
xx3_0 C3 VTBN S3 VSS cmp_x
xr_0 VAREF VTB VTB cmp_p
xr_1 VAREF VTB VTB cmp_p
xr_2 VAREF VTB VTB cmp_p
xr_3 VAREF VTB VTB cmp_p
xr_4 VAREF VTB VTB cmp_p
xr_5 VAREF VTB VTB cmp_p
xr_6 VAREF VTB VTB cmp_p
xr_7 VAREF VTB VTB cmp_p
xrn_0 VTB VTBN VSS cmp_n
xrn_1 VTB VTBN VSS cmp_n
xrn_2 VTB VTBN VSS cmp_n
xrn_3 VTB VTBN VSS cmp_n
xd_0 VTBN VTBN VSS cmp_n
xd_1 VTBN VTBN VSS cmp_n
xq0_0 VAREF VTB Q0 VSS tpm_fine
xq1_0 VAREF VTB Q1 VSS tpm_fine
xq1_1 VAREF VTB Q1 VSS tpm_fine
xq2_0 VAREF VTB Q2 VSS tpm_fine
xq2_1 VAREF VTB Q2 VSS tpm_fine
xq2_2 VAREF VTB Q2 VSS tpm_fine
xq2_3 VAREF VTB Q2 VSS tpm_fine
xq3_0 VAREF VTB Q3 VSS tpm_fine
xq3_1 VAREF VTB Q3 VSS tpm_fine
xq3_2 VAREF VTB Q3 VSS tpm_fine
xq3_3 VAREF VTB Q3 VSS tpm_fine
xq3_4 VAREF VTB Q3 VSS tpm_fine
xq3_5 VAREF VTB Q3 VSS tpm_fine
xq3_6 VAREF VTB Q3 VSS tpm_fine
xq3_7 VAREF VTB Q3 VSS tpm_fine
xq4_0 VAREF VTB Q4 VSS tpm_fine
xq4_1 VAREF VTB Q4 VSS tpm_fine
xq4_2 VAREF VTB Q4 VSS tpm_fine
xq4_3 VAREF VTB Q4 VSS tpm_fine
xq4_4 VAREF VTB Q4 VSS tpm_fine
xq4_5 VAREF VTB Q4 VSS tpm_fine
xq4_6 VAREF VTB Q4 VSS tpm_fine
xq4_7 VAREF VTB Q4 VSS tpm_fine
xq4_8 VAREF VTB Q4 VSS tpm_fine
xq4_9 VAREF VTB Q4 VSS tpm_fine
xq4_10 VAREF VTB Q4 VSS tpm_fine
xq4_11 VAREF VTB Q4 VSS tpm_fine
xq4_12 VAREF VTB Q4 VSS tpm_fine
xq4_13 VAREF VTB Q4 VSS tpm_fine
xq4_14 VAREF VTB Q4 VSS tpm_fine
xq4_15 VAREF VTB Q4 VSS tpm_fine
xq5_0 VAREF VTB Q5 VSS tpm_leg
xq6_0 VAREF VTB Q6 VSS tpm_leg
xq6_1 VAREF VTB Q6 VSS tpm_leg
xq7_0 VAREF VTB Q7 VSS tpm_leg
xq7_1 VAREF VTB Q7 VSS tpm_leg
xq7_2 VAREF VTB Q7 VSS tpm_leg
xq7_3 VAREF VTB Q7 VSS tpm_leg
xq8_0 VAREF VTB Q8 VSS tpm_leg
xq8_1 VAREF VTB Q8 VSS tpm_leg
xq8_2 VAREF VTB Q8 VSS tpm_leg
xq8_3 VAREF VTB Q8 VSS tpm_leg
xq8_4 VAREF VTB Q8 VSS tpm_leg
xq8_5 VAREF VTB Q8 VSS tpm_leg
xq8_6 VAREF VTB Q8 VSS tpm_leg
xq8_7 VAREF VTB Q8 VSS tpm_leg
xq9_0 VAREF VTB Q9 VSS tpm_leg
xq9_1 VAREF VTB Q9 VSS tpm_leg
xq9_2 VAREF VTB Q9 VSS tpm_leg
xq9_3 VAREF VTB Q9 VSS tpm_leg
xq9_4 VAREF VTB Q9 VSS tpm_leg
xq9_5 VAREF VTB Q9 VSS tpm_leg
xq9_6 VAREF VTB Q9 VSS tpm_leg
xq9_7 VAREF VTB Q9 VSS tpm_leg
xq9_8 VAREF VTB Q9 VSS tpm_leg
xq9_9 VAREF VTB Q9 VSS tpm_leg
xq9_10 VAREF VTB Q9 VSS tpm_leg
xq9_11 VAREF VTB Q9 VSS tpm_leg
xq9_12 VAREF VTB Q9 VSS tpm_leg
xq9_13 VAREF VTB Q9 VSS tpm_leg
xq9_14 VAREF VTB Q9 VSS tpm_leg
xq9_15 VAREF VTB Q9 VSS tpm_leg
xq10_0 VAREF VTB Q10 VSS tpm_leg
xq10_1 VAREF VTB Q10 VSS tpm_leg
xq10_2 VAREF VTB Q10 VSS tpm_leg
xq10_3 VAREF VTB Q10 VSS tpm_leg
xq10_4 VAREF VTB Q10 VSS tpm_leg
xq10_5 VAREF VTB Q10 VSS tpm_leg
xq10_6 VAREF VTB Q10 VSS tpm_leg
xq10_7 VAREF VTB Q10 VSS tpm_leg
xq10_8 VAREF VTB Q10 VSS tpm_leg
xq10_9 VAREF VTB Q10 VSS tpm_leg
xq10_10 VAREF VTB Q10 VSS tpm_leg
xq10_11 VAREF VTB Q10 VSS tpm_leg
xq10_12 VAREF VTB Q10 VSS tpm_leg
xq10_13 VAREF VTB Q10 VSS tpm_leg
xq10_14 VAREF VTB Q10 VSS tpm_leg
xq10_15 VAREF VTB Q10 VSS tpm_leg
xq10_16 VAREF VTB Q10 VSS tpm_leg
xq10_17 VAREF VTB Q10 VSS tpm_leg
xq10_18 VAREF VTB Q10 VSS tpm_leg
xq10_19 VAREF VTB Q10 VSS tpm_leg
xq10_20 VAREF VTB Q10 VSS tpm_leg
xq10_21 VAREF VTB Q10 VSS tpm_leg
xq10_22 VAREF VTB Q10 VSS tpm_leg
xq10_23 VAREF VTB Q10 VSS tpm_leg
xq10_24 VAREF VTB Q10 VSS tpm_leg
xq10_25 VAREF VTB Q10 VSS tpm_leg
xq10_26 VAREF VTB Q10 VSS tpm_leg
xq10_27 VAREF VTB Q10 VSS tpm_leg
xq10_28 VAREF VTB Q10 VSS tpm_leg
xq10_29 VAREF VTB Q10 VSS tpm_leg
xq10_30 VAREF VTB Q10 VSS tpm_leg
xq10_31 VAREF VTB Q10 VSS tpm_leg
xq11_0 VAREF VTB Q11 VSS tpm_leg
xq11_1 VAREF VTB Q11 VSS tpm_leg
xq11_2 VAREF VTB Q11 VSS tpm_leg
xq11_3 VAREF VTB Q11 VSS tpm_leg
xq11_4 VAREF VTB Q11 VSS tpm_leg
xq11_5 VAREF VTB Q11 VSS tpm_leg
xq11_6 VAREF VTB Q11 VSS tpm_leg
xq11_7 VAREF VTB Q11 VSS tpm_leg
xq11_8 VAREF VTB Q11 VSS tpm_leg
xq11_9 VAREF VTB Q11 VSS tpm_leg
xq11_10 VAREF VTB Q11 VSS tpm_leg
xq11_11 VAREF VTB Q11 VSS tpm_leg
xq11_12 VAREF VTB Q11 VSS tpm_leg
xq11_13 VAREF VTB Q11 VSS tpm_leg
xq11_14 VAREF VTB Q11 VSS tpm_leg
xq11_15 VAREF VTB Q11 VSS tpm_leg
xq11_16 VAREF VTB Q11 VSS tpm_leg
xq11_17 VAREF VTB Q11 VSS tpm_leg
xq11_18 VAREF VTB Q11 VSS tpm_leg
xq11_19 VAREF VTB Q11 VSS tpm_leg
xq11_20 VAREF VTB Q11 VSS tpm_leg
xq11_21 VAREF VTB Q11 VSS tpm_leg
xq11_22 VAREF VTB Q11 VSS tpm_leg
xq11_23 VAREF VTB Q11 VSS tpm_leg
xq11_24 VAREF VTB Q11 VSS tpm_leg
xq11_25 VAREF VTB Q11 VSS tpm_leg
xq11_26 VAREF VTB Q11 VSS tpm_leg
xq11_27 VAREF VTB Q11 VSS tpm_leg
xq11_28 VAREF VTB Q11 VSS tpm_leg
xq11_29 VAREF VTB Q11 VSS tpm_leg
xq11_30 VAREF VTB Q11 VSS tpm_leg
xq11_31 VAREF VTB Q11 VSS tpm_leg
xq11_32 VAREF VTB Q11 VSS tpm_leg
xq11_33 VAREF VTB Q11 VSS tpm_leg
xq11_34 VAREF VTB Q11 VSS tpm_leg
xq11_35 VAREF VTB Q11 VSS tpm_leg
xq11_36 VAREF VTB Q11 VSS tpm_leg
xq11_37 VAREF VTB Q11 VSS tpm_leg
xq11_38 VAREF VTB Q11 VSS tpm_leg
xq11_39 VAREF VTB Q11 VSS tpm_leg
xq11_40 VAREF VTB Q11 VSS tpm_leg
xq11_41 VAREF VTB Q11 VSS tpm_leg
xq11_42 VAREF VTB Q11 VSS tpm_leg
xq11_43 VAREF VTB Q11 VSS tpm_leg
xq11_44 VAREF VTB Q11 VSS tpm_leg
xq11_45 VAREF VTB Q11 VSS tpm_leg
xq11_46 VAREF VTB Q11 VSS tpm_leg
xq11_47 VAREF VTB Q11 VSS tpm_leg
xq11_48 VAREF VTB Q11 VSS tpm_leg
xq11_49 VAREF VTB Q11 VSS tpm_leg
xq11_50 VAREF VTB Q11 VSS tpm_leg
xq11_51 VAREF VTB Q11 VSS tpm_leg
xq11_52 VAREF VTB Q11 VSS tpm_leg
xq11_53 VAREF VTB Q11 VSS tpm_leg
xq11_54 VAREF VTB Q11 VSS tpm_leg
xq11_55 VAREF VTB Q11 VSS tpm_leg
xq11_56 VAREF VTB Q11 VSS tpm_leg
xq11_57 VAREF VTB Q11 VSS tpm_leg
xq11_58 VAREF VTB Q11 VSS tpm_leg
xq11_59 VAREF VTB Q11 VSS tpm_leg
xq11_60 VAREF VTB Q11 VSS tpm_leg
xq11_61 VAREF VTB Q11 VSS tpm_leg
xq11_62 VAREF VTB Q11 VSS tpm_leg
xq11_63 VAREF VTB Q11 VSS tpm_leg
.ends quantizer
.subckt drv_p OUT IN VIN
XM OUT IN VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
.ends drv_p
.subckt drv_n OUT IN VSS
XM OUT IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends drv_n
.subckt drivers VIN VSS C0 C1 C2 C3 S0 S1 S2 S3 VG0 VG1 VG2 VG3
xp0_1_0 A0 C0 VIN drv_p
xn0_1_0 A0 C0 VSS drv_n
xp0_2_0 B0 A0 VIN drv_p
xn0_2_0 B0 A0 VSS drv_n
xn0_2_1 B0 A0 VSS drv_n
xn0_2_2 B0 A0 VSS drv_n
xp0_3_0 S0 B0 VIN drv_p
xp0_3_1 S0 B0 VIN drv_p
xp0_3_2 S0 B0 VIN drv_p
xp0_3_3 S0 B0 VIN drv_p
xn0_3_0 S0 B0 VSS drv_n
xp0_4_0 VG0 S0 VIN drv_p
xp0_4_1 VG0 S0 VIN drv_p
xp0_4_2 VG0 S0 VIN drv_p
xp0_4_3 VG0 S0 VIN drv_p
xp0_4_4 VG0 S0 VIN drv_p
xp0_4_5 VG0 S0 VIN drv_p
xn0_4_0 VG0 S0 VSS drv_n
xn0_4_1 VG0 S0 VSS drv_n
xn0_4_2 VG0 S0 VSS drv_n
xn0_4_3 VG0 S0 VSS drv_n
xn0_4_4 VG0 S0 VSS drv_n
xn0_4_5 VG0 S0 VSS drv_n
xn0_4_6 VG0 S0 VSS drv_n
xn0_4_7 VG0 S0 VSS drv_n
xn0_4_8 VG0 S0 VSS drv_n
xn0_4_9 VG0 S0 VSS drv_n
xn0_4_10 VG0 S0 VSS drv_n
xp1_1_0 A1 C1 VIN drv_p
xn1_1_0 A1 C1 VSS drv_n
xp1_2_0 B1 A1 VIN drv_p
xn1_2_0 B1 A1 VSS drv_n
xn1_2_1 B1 A1 VSS drv_n
xn1_2_2 B1 A1 VSS drv_n
xp1_3_0 S1 B1 VIN drv_p
xp1_3_1 S1 B1 VIN drv_p
xp1_3_2 S1 B1 VIN drv_p
xp1_3_3 S1 B1 VIN drv_p
xn1_3_0 S1 B1 VSS drv_n
xp1_4_0 VG1 S1 VIN drv_p
xp1_4_1 VG1 S1 VIN drv_p
xp1_4_2 VG1 S1 VIN drv_p
xp1_4_3 VG1 S1 VIN drv_p
xp1_4_4 VG1 S1 VIN drv_p
xp1_4_5 VG1 S1 VIN drv_p
xn1_4_0 VG1 S1 VSS drv_n
xn1_4_1 VG1 S1 VSS drv_n
xn1_4_2 VG1 S1 VSS drv_n
xn1_4_3 VG1 S1 VSS drv_n
xn1_4_4 VG1 S1 VSS drv_n
xn1_4_5 VG1 S1 VSS drv_n
xn1_4_6 VG1 S1 VSS drv_n
xn1_4_7 VG1 S1 VSS drv_n
xn1_4_8 VG1 S1 VSS drv_n
xn1_4_9 VG1 S1 VSS drv_n
xn1_4_10 VG1 S1 VSS drv_n
xp2_1_0 A2 C2 VIN drv_p
xn2_1_0 A2 C2 VSS drv_n
xp2_2_0 B2 A2 VIN drv_p
xn2_2_0 B2 A2 VSS drv_n
xn2_2_1 B2 A2 VSS drv_n
xn2_2_2 B2 A2 VSS drv_n
xp2_3_0 S2 B2 VIN drv_p
xp2_3_1 S2 B2 VIN drv_p
xp2_3_2 S2 B2 VIN drv_p
xp2_3_3 S2 B2 VIN drv_p
xn2_3_0 S2 B2 VSS drv_n
xp2_4_0 VG2 S2 VIN drv_p
xp2_4_1 VG2 S2 VIN drv_p
xp2_4_2 VG2 S2 VIN drv_p
xp2_4_3 VG2 S2 VIN drv_p
xp2_4_4 VG2 S2 VIN drv_p
xp2_4_5 VG2 S2 VIN drv_p
xn2_4_0 VG2 S2 VSS drv_n
xn2_4_1 VG2 S2 VSS drv_n
xn2_4_2 VG2 S2 VSS drv_n
xn2_4_3 VG2 S2 VSS drv_n
xn2_4_4 VG2 S2 VSS drv_n
xn2_4_5 VG2 S2 VSS drv_n
xn2_4_6 VG2 S2 VSS drv_n
xn2_4_7 VG2 S2 VSS drv_n
xn2_4_8 VG2 S2 VSS drv_n
xn2_4_9 VG2 S2 VSS drv_n
xn2_4_10 VG2 S2 VSS drv_n
xp3_1_0 A3 C3 VIN drv_p
xn3_1_0 A3 C3 VSS drv_n
xp3_2_0 B3 A3 VIN drv_p
xn3_2_0 B3 A3 VSS drv_n
xn3_2_1 B3 A3 VSS drv_n
xn3_2_2 B3 A3 VSS drv_n
xp3_3_0 S3 B3 VIN drv_p
xp3_3_1 S3 B3 VIN drv_p
xp3_3_2 S3 B3 VIN drv_p
xp3_3_3 S3 B3 VIN drv_p
xn3_3_0 S3 B3 VSS drv_n
xp3_4_0 VG3 S3 VIN drv_p
xp3_4_1 VG3 S3 VIN drv_p
xp3_4_2 VG3 S3 VIN drv_p
xp3_4_3 VG3 S3 VIN drv_p
xp3_4_4 VG3 S3 VIN drv_p
xp3_4_5 VG3 S3 VIN drv_p
xn3_4_0 VG3 S3 VSS drv_n
xn3_4_1 VG3 S3 VSS drv_n
xn3_4_2 VG3 S3 VSS drv_n
xn3_4_3 VG3 S3 VSS drv_n
xn3_4_4 VG3 S3 VSS drv_n
xn3_4_5 VG3 S3 VSS drv_n
xn3_4_6 VG3 S3 VSS drv_n
xn3_4_7 VG3 S3 VSS drv_n
xn3_4_8 VG3 S3 VSS drv_n
xn3_4_9 VG3 S3 VSS drv_n
xn3_4_10 VG3 S3 VSS drv_n
.ends drivers
.subckt punit_slice VIN VOUT G
XM VOUT G VIN VIN sg13_lv_pmos w=4u l=0.13u ng=2
.ends punit_slice
.subckt power_stage VIN VOUT VG0 VG1 VG2 VG3
xu0_0 VIN VOUT VG0 punit_slice
xu0_1 VIN VOUT VG0 punit_slice
xu0_2 VIN VOUT VG0 punit_slice
xu0_3 VIN VOUT VG0 punit_slice
xu0_4 VIN VOUT VG0 punit_slice
xu0_5 VIN VOUT VG0 punit_slice
xu0_6 VIN VOUT VG0 punit_slice
xu0_7 VIN VOUT VG0 punit_slice
xu0_8 VIN VOUT VG0 punit_slice
xu0_9 VIN VOUT VG0 punit_slice
xu0_10 VIN VOUT VG0 punit_slice
xu0_11 VIN VOUT VG0 punit_slice
xu0_12 VIN VOUT VG0 punit_slice
xu0_13 VIN VOUT VG0 punit_slice
xu0_14 VIN VOUT VG0 punit_slice
xu0_15 VIN VOUT VG0 punit_slice
xu0_16 VIN VOUT VG0 punit_slice
xu0_17 VIN VOUT VG0 punit_slice
xu0_18 VIN VOUT VG0 punit_slice
xu1_0 VIN VOUT VG1 punit_slice
xu1_1 VIN VOUT VG1 punit_slice
xu1_2 VIN VOUT VG1 punit_slice
xu1_3 VIN VOUT VG1 punit_slice
xu1_4 VIN VOUT VG1 punit_slice
xu1_5 VIN VOUT VG1 punit_slice
xu1_6 VIN VOUT VG1 punit_slice
xu1_7 VIN VOUT VG1 punit_slice
xu1_8 VIN VOUT VG1 punit_slice
xu1_9 VIN VOUT VG1 punit_slice
xu1_10 VIN VOUT VG1 punit_slice
xu1_11 VIN VOUT VG1 punit_slice
xu1_12 VIN VOUT VG1 punit_slice
xu1_13 VIN VOUT VG1 punit_slice
xu1_14 VIN VOUT VG1 punit_slice
xu1_15 VIN VOUT VG1 punit_slice
xu1_16 VIN VOUT VG1 punit_slice
xu1_17 VIN VOUT VG1 punit_slice
xu1_18 VIN VOUT VG1 punit_slice
xu2_0 VIN VOUT VG2 punit_slice
xu2_1 VIN VOUT VG2 punit_slice
xu2_2 VIN VOUT VG2 punit_slice
xu2_3 VIN VOUT VG2 punit_slice
xu2_4 VIN VOUT VG2 punit_slice
xu2_5 VIN VOUT VG2 punit_slice
xu2_6 VIN VOUT VG2 punit_slice
xu2_7 VIN VOUT VG2 punit_slice
xu2_8 VIN VOUT VG2 punit_slice
xu2_9 VIN VOUT VG2 punit_slice
xu2_10 VIN VOUT VG2 punit_slice
xu2_11 VIN VOUT VG2 punit_slice
xu2_12 VIN VOUT VG2 punit_slice
xu2_13 VIN VOUT VG2 punit_slice
xu2_14 VIN VOUT VG2 punit_slice
xu2_15 VIN VOUT VG2 punit_slice
xu2_16 VIN VOUT VG2 punit_slice
xu2_17 VIN VOUT VG2 punit_slice
xu2_18 VIN VOUT VG2 punit_slice
xu3_0 VIN VOUT VG3 punit_slice
xu3_1 VIN VOUT VG3 punit_slice
xu3_2 VIN VOUT VG3 punit_slice
xu3_3 VIN VOUT VG3 punit_slice
xu3_4 VIN VOUT VG3 punit_slice
xu3_5 VIN VOUT VG3 punit_slice
xu3_6 VIN VOUT VG3 punit_slice
xu3_7 VIN VOUT VG3 punit_slice
xu3_8 VIN VOUT VG3 punit_slice
xu3_9 VIN VOUT VG3 punit_slice
xu3_10 VIN VOUT VG3 punit_slice
xu3_11 VIN VOUT VG3 punit_slice
xu3_12 VIN VOUT VG3 punit_slice
xu3_13 VIN VOUT VG3 punit_slice
xu3_14 VIN VOUT VG3 punit_slice
xu3_15 VIN VOUT VG3 punit_slice
xu3_16 VIN VOUT VG3 punit_slice
xu3_17 VIN VOUT VG3 punit_slice
xu3_18 VIN VOUT VG3 punit_slice
.ends power_stage
.subckt cmim_unit VOUT VSS
XC VOUT VSS cap_cmim w=75u l=75u
.ends cmim_unit
.subckt output_cap VOUT VSS
xc0 VOUT VSS cmim_unit
xc1 VOUT VSS cmim_unit
xc2 VOUT VSS cmim_unit
xc3 VOUT VSS cmim_unit
xc4 VOUT VSS cmim_unit
xc5 VOUT VSS cmim_unit
xc6 VOUT VSS cmim_unit
xc7 VOUT VSS cmim_unit
xc8 VOUT VSS cmim_unit
xc9 VOUT VSS cmim_unit
xc10 VOUT VSS cmim_unit
xc11 VOUT VSS cmim_unit
xc12 VOUT VSS cmim_unit
xc13 VOUT VSS cmim_unit
xc14 VOUT VSS cmim_unit
xc15 VOUT VSS cmim_unit
xc16 VOUT VSS cmim_unit
xc17 VOUT VSS cmim_unit
xc18 VOUT VSS cmim_unit
xc19 VOUT VSS cmim_unit
xc20 VOUT VSS cmim_unit
xc21 VOUT VSS cmim_unit
xc22 VOUT VSS cmim_unit
xc23 VOUT VSS cmim_unit
.ends output_cap
.subckt fast_loop VIN VOUT VSS VTB VTBN VAREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11
xq VOUT VAREF VTB VTBN VSS Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 S0 S1 S2 S3 C0 C1 C2 C3 quantizer
xd VIN VSS C0 C1 C2 C3 S0 S1 S2 S3 VG0 VG1 VG2 VG3 drivers
xp VIN VOUT VG0 VG1 VG2 VG3 power_stage
xc VOUT VSS output_cap
.ends fast_loop
