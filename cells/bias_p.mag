magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797808780
<< checkpaint >>
rect -1982 -1782 3954 3954
<< nwell >>
rect 0 0 1972 2040
<< nsubdiff >>
rect 60 100 1912 114
rect 60 68 80 100
rect 1892 68 1912 100
rect 60 54 1912 68
<< nsubdiffcont >>
rect 80 68 1892 100
<< metal1 >>
rect 152 1956 1892 1966
rect 152 1916 1842 1956
rect 1882 1916 1892 1956
rect 152 1906 1892 1916
rect 84 250 136 300
rect 1836 250 1888 300
rect 84 190 1888 250
rect 0 100 1972 140
rect 0 68 80 100
rect 1892 68 1972 100
rect 0 28 1972 68
<< via1 >>
rect 1842 1916 1882 1956
rect 90 1640 130 1680
rect 966 1640 1006 1680
rect 90 1060 130 1100
rect 966 1060 1006 1100
rect 90 480 130 520
rect 966 480 1006 520
<< metal2 >>
rect 80 1680 140 1970
rect 80 1640 90 1680
rect 130 1640 140 1680
rect 80 1100 140 1640
rect 80 1060 90 1100
rect 130 1060 140 1100
rect 80 520 140 1060
rect 80 480 90 520
rect 130 480 140 520
rect 80 170 140 480
rect 956 1680 1016 1970
rect 956 1640 966 1680
rect 1006 1640 1016 1680
rect 956 1100 1016 1640
rect 956 1060 966 1100
rect 1006 1060 1016 1100
rect 956 520 1016 1060
rect 956 480 966 520
rect 1006 480 1016 520
rect 956 170 1016 480
rect 1832 1956 1892 1970
rect 1832 1916 1842 1956
rect 1882 1916 1892 1956
rect 1832 170 1892 1916
use sg13_lv_pmos_WHUW98  XM
timestamp 1797808780
transform 1 0 986 0 1 1099
box -968 -881 968 855
<< labels >>
rlabel metal2 80 920 140 1000 0 D
port 1 nsew
rlabel metal2 1832 920 1892 1000 0 G
port 2 nsew
rlabel metal2 956 920 1016 1000 0 S
port 3 nsew
rlabel metal1 906 44 1066 124 0 VIN
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 1972 2040
<< end >>
