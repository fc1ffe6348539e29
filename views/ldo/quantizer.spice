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
