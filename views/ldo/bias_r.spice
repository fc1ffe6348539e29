* Written by capstan from tests/cases/ldo.tcl; do not edit
.subckt bias_r A B VSS
XR A B VSS rppd w=1u l=2u b=0 m=1
.ends bias_r
