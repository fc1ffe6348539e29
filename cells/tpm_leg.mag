magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797808102
<< checkpaint >>
rect -1970 2336 2690 2586
rect -1975 -1650 2690 2336
rect -1975 -1874 2187 -1650
<< nwell >>
rect 0 362 680 712
<< psubdiff >>
rect 40 90 640 104
rect 40 58 60 90
rect 620 58 640 90
rect 40 44 640 58
<< nsubdiff >>
rect 52 640 628 654
rect 52 608 66 640
rect 614 608 628 640
rect 52 594 628 608
<< psubdiffcont >>
rect 60 58 620 90
<< nsubdiffcont >>
rect 66 608 614 640
<< metal1 >>
rect 0 640 680 670
rect 0 608 66 640
rect 614 608 680 640
rect 0 570 680 608
rect 29 438 148 510
rect 572 438 624 570
rect 29 214 81 438
rect 131 340 183 396
rect 131 300 137 340
rect 177 300 183 340
rect 131 214 183 300
rect 61 176 151 177
rect 61 136 86 176
rect 126 136 151 176
rect 61 135 151 136
rect 0 90 680 96
rect 0 58 60 90
rect 620 58 680 90
rect 0 36 680 58
<< via1 >>
rect 137 300 177 340
rect 86 136 126 176
<< metal2 >>
rect 0 340 680 350
rect 0 300 137 340
rect 177 300 680 340
rect 0 290 680 300
rect 22 176 658 186
rect 22 136 86 176
rect 126 136 658 176
rect 22 126 658 136
use sg13_lv_pmos_JEU688  XM
timestamp 1797808102
transform 1 0 360 0 1 455
box -330 -105 330 131
use sg13_lv_nmos_7BSPJJ  XS
timestamp 1797808102
transform 1 0 106 0 1 231
box -81 -105 81 105
<< labels >>
rlabel metal1 180 600 260 640 0 VAREF
port 1 nsew
rlabel metal2 240 300 280 340 0 VTB
port 2 nsew
rlabel metal2 300 136 340 176 0 Q
port 3 nsew
rlabel metal1 180 46 260 86 0 VSS
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 680 720
<< end >>
