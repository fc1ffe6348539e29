magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797808102
<< nmos >>
rect -13 -31 13 69
<< ndiff >>
rect -81 55 -13 69
rect -81 -17 -67 55
rect -35 -17 -13 55
rect -81 -31 -13 -17
rect 13 55 81 69
rect 13 -17 35 55
rect 67 -17 81 55
rect 13 -31 81 -17
<< ndiffc >>
rect -67 -17 -35 55
rect 35 -17 67 55
<< poly >>
rect -13 69 13 105
rect -13 -45 13 -31
rect -30 -59 30 -45
rect -30 -91 -16 -59
rect 16 -91 30 -59
rect -30 -105 30 -91
<< polycont >>
rect -16 -91 16 -59
<< metal1 >>
rect -77 -17 -67 55
rect -35 -17 -25 55
rect 25 -17 35 55
rect 67 -17 77 55
rect -26 -91 -16 -59
rect 16 -91 26 -59
<< labels >>
rlabel ndiffc -51 19 -51 19 0 D
port 4 nsew
rlabel ndiffc 51 19 51 19 0 S
port 5 nsew
rlabel polycont 0 -75 0 -75 0 G
port 6 nsew
<< properties >>
string gencell sg13_lv_nmos
string library sg13g2
string parameters w 0.5 l 0.13 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 1 poverlap 0 doverlap 1 lmin 0.13 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 0 gate_ring 0 doports 1 viasrc 0 viadrn 0 viagate 0 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
