magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797808780
<< nmos >>
rect -50 -119 50 81
<< ndiff >>
rect -118 67 -50 81
rect -118 -105 -104 67
rect -72 -105 -50 67
rect -118 -119 -50 -105
rect 50 67 118 81
rect 50 -105 72 67
rect 104 -105 118 67
rect 50 -119 118 -105
<< ndiffc >>
rect -104 -105 -72 67
rect 72 -105 104 67
<< poly >>
rect -50 141 50 155
rect -50 109 -36 141
rect 36 109 50 141
rect -50 81 50 109
rect -50 -155 50 -119
<< polycont >>
rect -36 109 36 141
<< metal1 >>
rect -46 109 -36 141
rect 36 109 46 141
rect -114 -105 -104 67
rect -72 -105 -62 67
rect 62 -105 72 67
rect 104 -105 114 67
<< labels >>
rlabel ndiffc -88 -19 -88 -19 0 D
port 1 nsew
rlabel ndiffc 88 -19 88 -19 0 S
port 2 nsew
rlabel polycont 0 125 0 125 0 G
port 3 nsew
<< properties >>
string gencell sg13_lv_nmos
string library sg13g2
string parameters w 1.0 l 0.5 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.13 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 0 gate_ring 0 doports 1 viasrc 0 viadrn 0 viagate 0 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
