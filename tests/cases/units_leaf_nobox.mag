magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797796246
<< metal3 >>
rect 0 30 320 50
rect 0 510 320 530
<< labels >>
rlabel metal3 120 30 200 50 0 VOUT
port 2 nsew
<< end >>
