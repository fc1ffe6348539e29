magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797808780
<< nwell >>
rect -1130 -131 1130 93
<< pmos >>
rect -1000 -69 1000 31
<< pdiff >>
rect -1068 17 -1000 31
rect -1068 -55 -1054 17
rect -1022 -55 -1000 17
rect -1068 -69 -1000 -55
rect 1000 17 1068 31
rect 1000 -55 1022 17
rect 1054 -55 1068 17
rect 1000 -69 1068 -55
<< pdiffc >>
rect -1054 -55 -1022 17
rect 1022 -55 1054 17
<< poly >>
rect -1000 91 1000 105
rect -1000 59 -986 91
rect 986 59 1000 91
rect -1000 31 1000 59
rect -1000 -105 1000 -69
<< polycont >>
rect -986 59 986 91
<< metal1 >>
rect -996 59 -986 91
rect 986 59 996 91
rect -1064 -55 -1054 17
rect -1022 -55 -1012 17
rect 1012 -55 1022 17
rect 1054 -55 1064 17
<< labels >>
rlabel pdiffc -1038 -19 -1038 -19 0 D
port 1 nsew
rlabel pdiffc 1038 -19 1038 -19 0 S
port 2 nsew
rlabel polycont 0 75 0 75 0 G
port 3 nsew
<< properties >>
string gencell sg13_lv_pmos
string library sg13g2
string parameters w 0.5 l 10.0 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.13 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 1
<< end >>
