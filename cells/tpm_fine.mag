magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797808102
<< checkpaint >>
rect -1970 2336 18290 2586
rect -1975 -1650 18290 2336
rect -1975 -1874 2187 -1650
<< nwell >>
rect 0 362 16280 712
<< psubdiff >>
rect 40 90 16240 104
rect 40 58 60 90
rect 16220 58 16240 90
rect 40 44 16240 58
<< nsubdiff >>
rect 52 640 16228 654
rect 52 608 66 640
rect 16214 608 16228 640
rect 52 594 16228 608
<< psubdiffcont >>
rect 60 58 16220 90
<< nsubdiffcont >>
rect 66 608 16214 640
<< metal1 >>
rect 0 640 16280 670
rect 0 608 66 640
rect 16214 608 16280 640
rect 0 570 16280 608
rect 29 438 148 510
rect 16172 438 16224 570
rect 29 214 81 438
rect 131 340 183 396
rect 131 300 137 340
rect 177 300 183 340
rect 131 214 183 300
rect 61 176 151 177
rect 61 136 86 176
rect 126 136 151 176
rect 61 135 151 136
rect 0 90 16280 96
rect 0 58 60 90
rect 16220 58 16280 90
rect 0 36 16280 58
<< via1 >>
rect 137 300 177 340
rect 86 136 126 176
<< metal2 >>
rect 0 340 16280 350
rect 0 300 137 340
rect 177 300 16280 340
rect 0 290 16280 300
rect 22 176 16258 186
rect 22 136 86 176
rect 126 136 16258 176
rect 22 126 16258 136
use sg13_lv_pmos_CXQ658  XM
timestamp 1797808102
transform 1 0 8160 0 1 455
box -8130 -105 8130 131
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
string FIXED_BBOX 0 0 16280 720
<< end >>
