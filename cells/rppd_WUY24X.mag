magic
tech ihp-sg13g2
timestamp 1797808780
<< checkpaint >>
rect -1050 -1100 1050 1100
<< poly >>
rect -50 136 50 143
rect -50 120 -43 136
rect 43 120 50 136
rect -50 100 50 120
rect -50 -120 50 -100
rect -50 -136 -43 -120
rect 43 -136 50 -120
rect -50 -143 50 -136
<< polycont >>
rect -43 120 43 136
rect -43 -136 43 -120
<< ppolyres >>
rect -50 -100 50 100
<< metal1 >>
rect -48 120 -43 136
rect 43 120 48 136
rect -48 -136 -43 -120
rect 43 -136 48 -120
<< labels >>
rlabel polycont 0 128 0 128 0 R1
port 1 nsew
rlabel polycont 0 -128 0 -128 0 R2
port 2 nsew
<< properties >>
string gencell rppd
string library sg13g2
string parameters w 1.0 l 2.0 m 1 nx 1 wmin 0.50 lmin 0.50 class resistor rho 260.0 val 520.0 dummy 0 dw 0.0 term 0.0 sterm 0.0 caplen 0 guard 0 glc 1 grc 1 gtc 1 gbc 1 snake 0 full_metal 1 vias 0 n_guard 0 hv_guard 0 bar 0 viagb 0 viagt 0 viagl 0 viagr 0 doports 1
<< end >>
