magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797808780
<< nmos >>
rect -438 -819 -38 781
rect 38 -819 438 781
<< ndiff >>
rect -506 767 -438 781
rect -506 -805 -492 767
rect -460 -805 -438 767
rect -506 -819 -438 -805
rect -38 767 38 781
rect -38 -805 -16 767
rect 16 -805 38 767
rect -38 -819 38 -805
rect 438 767 506 781
rect 438 -805 460 767
rect 492 -805 506 767
rect 438 -819 506 -805
<< ndiffc >>
rect -492 -805 -460 767
rect -16 -805 16 767
rect 460 -805 492 767
<< poly >>
rect -438 841 -38 855
rect -438 809 -424 841
rect -52 809 -38 841
rect -438 781 -38 809
rect 38 841 438 855
rect 38 809 52 841
rect 424 809 438 841
rect 38 781 438 809
rect -438 -855 -38 -819
rect 38 -855 438 -819
<< polycont >>
rect -424 809 -52 841
rect 52 809 424 841
<< metal1 >>
rect -434 809 -424 841
rect -52 809 -42 841
rect 42 809 52 841
rect 424 809 434 841
rect -502 -805 -492 767
rect -460 -805 -450 767
rect -26 -805 -16 767
rect 16 -805 26 767
rect 450 -805 460 767
rect 492 -805 502 767
<< labels >>
rlabel ndiffc -476 -19 -476 -19 0 D0
port 1 nsew
rlabel polycont -238 825 -238 825 0 G0
port 2 nsew
rlabel ndiffc 0 -19 0 -19 0 S1
port 3 nsew
rlabel polycont 238 825 238 825 0 G1
port 4 nsew
<< properties >>
string gencell sg13_lv_nmos
string library sg13g2
string parameters w 8.0 l 2.0 m 1 nf 2 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.13 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 0 gate_ring 0 doports 1 viasrc 0 viadrn 0 viagate 0 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
