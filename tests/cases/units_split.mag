magic
tech ihp-sg13g2
timestamp 1797801955
<< checkpaint >>
rect -120 -100 620 2020
<< metal1 >>
rect -20 354 100 376
rect -20 834 100 856
rect -20 1314 100 1336
rect -20 1794 100 1816
<< metal3 >>
rect 0 1910 60 1920
rect 460 1910 520 1920
rect 0 10 10 1910
rect 50 1905 60 1910
rect 460 1665 470 1910
rect 510 10 520 1910
rect 50 1695 100 1905
rect 50 1425 60 1695
rect 420 1455 470 1665
rect 460 1185 470 1455
rect 50 1215 100 1425
rect 50 945 60 1215
rect 420 975 470 1185
rect 460 705 470 975
rect 50 735 100 945
rect 50 465 60 735
rect 420 495 470 705
rect 460 225 470 495
rect 50 255 100 465
rect 50 10 60 255
rect 420 15 470 225
rect 460 10 470 15
rect 0 0 60 10
rect 460 0 520 10
<< via3 >>
rect 10 10 50 1910
rect 470 10 510 1910
<< metal4 >>
rect 0 1910 60 1920
rect 460 1910 520 1920
rect 0 10 10 1910
rect 50 10 60 1910
rect 460 10 470 1910
rect 510 10 520 1910
rect 0 0 60 10
rect 460 0 520 10
use punit_slice  xu0_0
timestamp 1797796246
transform 1 0 100 0 1 0
box -17 15 177 472
use punit_slice  xu0_1
timestamp 1797796246
transform 1 0 260 0 1 0
box -17 15 177 472
use punit_slice  xu1_0
timestamp 1797796246
transform 1 0 100 0 1 480
box -17 15 177 472
use punit_slice  xu1_1
timestamp 1797796246
transform 1 0 260 0 1 480
box -17 15 177 472
use punit_slice  xu2_0
timestamp 1797796246
transform 1 0 100 0 1 960
box -17 15 177 472
use punit_slice  xu2_1
timestamp 1797796246
transform 1 0 260 0 1 960
box -17 15 177 472
use punit_slice  xu3_0
timestamp 1797796246
transform 1 0 100 0 1 1440
box -17 15 177 472
use punit_slice  xu3_1
timestamp 1797796246
transform 1 0 260 0 1 1440
box -17 15 177 472
<< labels >>
rlabel metal4 10 950 50 970 0 VIN
port 1 nsew
rlabel metal4 470 950 510 970 0 VOUT
port 2 nsew
<< end >>
