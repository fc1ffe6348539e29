* Written by capstan from tests/cases/ldo.tcl; do not edit
.subckt bias_p D G S VIN
XM D G S VIN sg13_lv_pmos w=16u l=4u ng=2
.ends bias_p
