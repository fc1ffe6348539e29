magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797808102
<< nwell >>
rect -8130 -93 8130 131
<< pmos >>
rect -8000 -31 8000 69
<< pdiff >>
rect -8068 55 -8000 69
rect -8068 -17 -8054 55
rect -8022 -17 -8000 55
rect -8068 -31 -8000 -17
rect 8000 55 8068 69
rect 8000 -17 8022 55
rect 8054 -17 8068 55
rect 8000 -31 8068 -17
<< pdiffc >>
rect -8054 -17 -8022 55
rect 8022 -17 8054 55
<< poly >>
rect -8000 69 8000 105
rect -8000 -59 8000 -31
rect -8000 -91 -7986 -59
rect 7986 -91 8000 -59
rect -8000 -105 8000 -91
<< polycont >>
rect -7986 -91 7986 -59
<< metal1 >>
rect -8064 -17 -8054 55
rect -8022 -17 -8012 55
rect 8012 -17 8022 55
rect 8054 -17 8064 55
rect -7996 -91 -7986 -59
rect 7986 -91 7996 -59
<< labels >>
rlabel pdiffc -8038 19 -8038 19 0 D
port 1 nsew
rlabel pdiffc 8038 19 8038 19 0 S
port 2 nsew
rlabel polycont 0 -75 0 -75 0 G
port 3 nsew
<< properties >>
string gencell sg13_lv_pmos
string library sg13g2
string parameters w 0.5 l 80 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 1 poverlap 0 doverlap 1 lmin 0.13 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 1
<< end >>
