magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797808780
<< checkpaint >>
rect -1982 -1782 4278 2454
<< nwell >>
rect 0 0 2296 2040
<< nsubdiff >>
rect 60 100 2236 114
rect 60 68 80 100
rect 2216 68 2236 100
rect 60 54 2236 68
<< nsubdiffcont >>
rect 80 68 2216 100
<< metal1 >>
rect 152 456 2144 466
rect 152 416 1128 456
rect 1168 416 2144 456
rect 152 406 2144 416
rect 84 324 136 366
rect 84 284 90 324
rect 130 284 136 324
rect 84 250 136 284
rect 2160 324 2212 366
rect 2160 284 2166 324
rect 2206 284 2212 324
rect 2160 250 2212 284
rect 0 100 2296 140
rect 0 68 80 100
rect 2216 68 2296 100
rect 0 28 2296 68
<< via1 >>
rect 1128 416 1168 456
rect 90 284 130 324
rect 2166 284 2206 324
<< metal2 >>
rect 80 324 140 1970
rect 80 284 90 324
rect 130 284 140 324
rect 80 170 140 284
rect 1118 456 1178 1970
rect 1118 416 1128 456
rect 1168 416 1178 456
rect 1118 170 1178 416
rect 2156 324 2216 1970
rect 2156 284 2166 324
rect 2206 284 2216 324
rect 2156 170 2216 284
use sg13_lv_pmos_ZB2KRU  XM
timestamp 1797808780
transform 1 0 1148 0 1 349
box -1130 -131 1130 105
<< labels >>
rlabel metal2 80 920 140 1000 0 D
port 1 nsew
rlabel metal2 1118 920 1178 1000 0 G
port 2 nsew
rlabel metal2 2156 920 2216 1000 0 S
port 3 nsew
rlabel metal1 80 44 160 124 0 VIN
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 2296 2040
<< end >>
