* Written by capstan from tests/cases/ldo.tcl; do not edit
.subckt bias_sn D G S VSS
XM D G S VSS sg13_lv_nmos w=1u l=0.5u ng=1
.ends bias_sn
