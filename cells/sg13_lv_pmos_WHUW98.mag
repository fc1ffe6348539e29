magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797808780
<< nwell >>
rect -968 -881 968 843
<< pmos >>
rect -838 -819 -38 781
rect 38 -819 838 781
<< pdiff >>
rect -906 767 -838 781
rect -906 -805 -892 767
rect -860 -805 -838 767
rect -906 -819 -838 -805
rect -38 767 38 781
rect -38 -805 -16 767
rect 16 -805 38 767
rect -38 -819 38 -805
rect 838 767 906 781
rect 838 -805 860 767
rect 892 -805 906 767
rect 838 -819 906 -805
<< pdiffc >>
rect -892 -805 -860 767
rect -16 -805 16 767
rect 860 -805 892 767
<< poly >>
rect -838 841 -38 855
rect -838 809 -824 841
rect -52 809 -38 841
rect -838 781 -38 809
rect 38 841 838 855
rect 38 809 52 841
rect 824 809 838 841
rect 38 781 838 809
rect -838 -855 -38 -819
rect 38 -855 838 -819
<< polycont >>
rect -824 809 -52 841
rect 52 809 824 841
<< metal1 >>
rect -834 809 -824 841
rect -52 809 -42 841
rect 42 809 52 841
rect 824 809 834 841
rect -902 -805 -892 767
rect -860 -805 -850 767
rect -26 -805 -16 767
rect 16 -805 26 767
rect 850 -805 860 767
rect 892 -805 902 767
<< labels >>
rlabel pdiffc -876 -19 -876 -19 0 D0
port 1 nsew
rlabel polycont -438 825 -438 825 0 G0
port 2 nsew
rlabel pdiffc 0 -19 0 -19 0 S1
port 3 nsew
rlabel polycont 438 825 438 825 0 G1
port 4 nsew
<< properties >>
string gencell sg13_lv_pmos
string library sg13g2
string parameters w 8.0 l 4.0 m 1 nf 2 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.13 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 1
<< end >>
