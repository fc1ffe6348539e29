* Written by capstan from tests/cases/ldo.tcl; do not edit
.subckt tpm_fine VAREF VTB Q VSS
XM X VTB VAREF VAREF sg13_lv_pmos w=0.5u l=80u ng=1
XS X Q VTB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends tpm_fine
