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
rect 0 0 60 1920
rect 60 255 100 465
rect 420 15 460 225
rect 60 735 100 945
rect 420 495 460 705
rect 60 1215 100 1425
rect 420 985 460 1195
rect 60 1695 100 1905
rect 420 1455 460 1665
rect 460 0 520 1920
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
rlabel metal3 10 950 50 970 0 VIN
port 1 nsew
rlabel metal3 470 950 510 970 0 VOUT
port 2 nsew
<< end >>
