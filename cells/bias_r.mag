magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797808780
<< checkpaint >>
rect -1900 -1726 2300 2846
<< psubdiff >>
rect 60 100 340 114
rect 60 68 80 100
rect 320 68 340 100
rect 60 54 340 68
<< psubdiffcont >>
rect 80 68 320 100
<< metal1 >>
rect -29 836 296 846
rect -29 796 -20 836
rect 20 796 296 836
rect -29 786 296 796
rect 104 324 429 334
rect 104 284 380 324
rect 420 284 429 324
rect 104 274 429 284
rect 0 100 400 140
rect 0 68 80 100
rect 320 68 400 100
rect 0 28 400 68
<< via1 >>
rect -20 796 20 836
rect 380 284 420 324
<< metal2 >>
rect -30 836 30 890
rect -30 796 -20 836
rect 20 796 30 836
rect -30 170 30 796
rect 370 324 430 890
rect 370 284 380 324
rect 420 284 430 324
rect 370 170 430 284
use rppd_WUY24X  XM
timestamp 1797808780
transform 1 0 200 0 1 560
box -100 -286 100 286
<< labels >>
rlabel metal2 -30 520 30 600 0 A
port 1 nsew
rlabel metal2 370 520 430 600 0 B
port 2 nsew
rlabel metal1 160 44 240 124 0 VSS
port 3 nsew
<< properties >>
string MASKHINTS_EXTBLOCK 64 238 336 882
string FIXED_BBOX 0 0 400 940
<< end >>
