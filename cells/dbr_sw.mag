magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797851536
<< checkpaint >>
rect -1961 -1856 2201 2454
<< psubdiff >>
rect 30 96 210 110
rect 30 64 50 96
rect 190 64 210 96
rect 30 50 210 64
<< psubdiffcont >>
rect 50 64 190 96
<< metal1 >>
rect 0 410 240 480
rect 0 96 240 130
rect 0 64 50 96
rect 190 64 240 96
rect 0 30 240 64
<< via1 >>
rect 49 316 89 356
rect 151 208 191 248
<< metal2 >>
rect 0 440 240 480
rect 43 356 95 440
rect 43 316 49 356
rect 89 316 95 356
rect 43 306 95 316
rect 0 248 240 258
rect 0 208 151 248
rect 191 208 240 248
rect 0 198 240 208
use sg13_lv_nmos_TAEHAC  XM
timestamp 1797851450
transform 1 0 120 0 1 299
box -81 -155 81 155
<< labels >>
rlabel metal2 140 440 220 480 0 D
port 1 nsew
rlabel metal1 20 420 60 470 0 G
port 2 nsew
rlabel metal2 20 208 60 248 0 S
port 3 nsew
rlabel metal1 20 46 100 114 0 VSS
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 240 480
<< end >>
