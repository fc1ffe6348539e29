* Written by capstan from tests/cases/ldo.tcl; do not edit
.subckt dbr_sw D G S VSS
XM D G S VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends dbr_sw
