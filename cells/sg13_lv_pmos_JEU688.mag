magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797808102
<< nwell >>
rect -330 -93 330 131
<< pmos >>
rect -200 -31 200 69
<< pdiff >>
rect -268 55 -200 69
rect -268 -17 -254 55
rect -222 -17 -200 55
rect -268 -31 -200 -17
rect 200 55 268 69
rect 200 -17 222 55
rect 254 -17 268 55
rect 200 -31 268 -17
<< pdiffc >>
rect -254 -17 -222 55
rect 222 -17 254 55
<< poly >>
rect -200 69 200 105
rect -200 -59 200 -31
rect -200 -91 -186 -59
rect 186 -91 200 -59
rect -200 -105 200 -91
<< polycont >>
rect -186 -91 186 -59
<< metal1 >>
rect -264 -17 -254 55
rect -222 -17 -212 55
rect 212 -17 222 55
rect 254 -17 264 55
rect -196 -91 -186 -59
rect 186 -91 196 -59
<< labels >>
rlabel pdiffc -238 19 -238 19 0 D
port 1 nsew
rlabel pdiffc 238 19 238 19 0 S
port 2 nsew
rlabel polycont 0 -75 0 -75 0 G
port 3 nsew
<< properties >>
string gencell sg13_lv_pmos
string library sg13g2
string parameters w 0.5 l 2.0 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 1 poverlap 0 doverlap 1 lmin 0.13 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 1
<< end >>
