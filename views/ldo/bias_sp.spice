* Written by capstan from tests/cases/ldo.tcl; do not edit
.subckt bias_sp D G S VIN
XM D G S VIN sg13_lv_pmos w=1u l=0.5u ng=1
.ends bias_sp
