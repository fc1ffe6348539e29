magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797808780
<< checkpaint >>
rect -1930 -1756 2306 2554
<< psubdiff >>
rect 60 100 460 114
rect 60 68 80 100
rect 440 68 460 100
rect 60 54 460 68
<< psubdiffcont >>
rect 80 68 440 100
<< metal1 >>
rect 142 556 448 566
rect 142 516 398 556
rect 438 516 448 556
rect 142 506 448 516
rect 74 390 126 466
rect 74 350 80 390
rect 120 350 126 390
rect 74 250 126 350
rect 250 390 302 466
rect 250 350 256 390
rect 296 350 302 390
rect 250 250 302 350
rect 0 100 520 140
rect 0 68 80 100
rect 440 68 520 100
rect 0 28 520 68
<< via1 >>
rect 398 516 438 556
rect 80 350 120 390
rect 256 350 296 390
<< metal2 >>
rect 70 390 130 1970
rect 70 350 80 390
rect 120 350 130 390
rect 70 170 130 350
rect 246 390 306 1970
rect 246 350 256 390
rect 296 350 306 390
rect 246 170 306 350
rect 388 556 448 1970
rect 388 516 398 556
rect 438 516 448 556
rect 388 170 448 516
use sg13_lv_nmos_23XWYG  XM
timestamp 1797808780
transform 1 0 188 0 1 399
box -118 -155 118 155
<< labels >>
rlabel metal2 70 920 130 1000 0 D
port 1 nsew
rlabel metal2 388 920 448 1000 0 G
port 2 nsew
rlabel metal2 246 920 306 1000 0 S
port 3 nsew
rlabel metal1 80 44 160 124 0 VSS
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 520 2040
<< end >>
