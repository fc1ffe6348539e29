magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797808780
<< checkpaint >>
rect -1920 -1756 3092 3954
<< psubdiff >>
rect 60 100 1112 114
rect 60 68 80 100
rect 1092 68 1112 100
rect 60 54 1112 68
<< psubdiffcont >>
rect 80 68 1092 100
<< metal1 >>
rect 152 1956 1092 1966
rect 152 1916 1042 1956
rect 1082 1916 1092 1956
rect 152 1906 1092 1916
rect 84 250 136 300
rect 1036 250 1088 300
rect 84 190 1088 250
rect 0 100 1172 140
rect 0 68 80 100
rect 1092 68 1172 100
rect 0 28 1172 68
<< via1 >>
rect 1042 1916 1082 1956
rect 90 1640 130 1680
rect 566 1640 606 1680
rect 90 1060 130 1100
rect 566 1060 606 1100
rect 90 480 130 520
rect 566 480 606 520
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
rect 556 1680 616 1970
rect 556 1640 566 1680
rect 606 1640 616 1680
rect 556 1100 616 1640
rect 556 1060 566 1100
rect 606 1060 616 1100
rect 556 520 616 1060
rect 556 480 566 520
rect 606 480 616 520
rect 556 170 616 480
rect 1032 1956 1092 1970
rect 1032 1916 1042 1956
rect 1082 1916 1092 1956
rect 1032 170 1092 1916
use sg13_lv_nmos_CNTUZJ  XM
timestamp 1797808780
transform 1 0 586 0 1 1099
box -506 -855 506 855
<< labels >>
rlabel metal2 80 920 140 1000 0 D
port 1 nsew
rlabel metal2 1032 920 1092 1000 0 G
port 2 nsew
rlabel metal2 556 920 616 1000 0 S
port 3 nsew
rlabel metal1 506 44 666 124 0 VSS
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 1172 2040
<< end >>
