* Written by capstan from tests/cases/ldo.tcl; do not edit
.subckt bias_n D G S VSS
XM D G S VSS sg13_lv_nmos w=16u l=2u ng=2
.ends bias_n
