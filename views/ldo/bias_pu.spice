* Written by capstan from tests/cases/ldo.tcl; do not edit
.subckt bias_pu D G S VIN
XM D G S VIN sg13_lv_pmos w=0.5u l=10u ng=1
.ends bias_pu
