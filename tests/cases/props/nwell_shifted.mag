magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797952025
<< nwell >>
rect -31 328 243 674
<< metal1 >>
rect 0 645 192 699
rect 0 -27 192 27
<< labels >>
rlabel metal1 s 0 645 192 699 0 VDD
port 1 nsew power bidirectional abutment
rlabel metal1 s 0 -27 192 27 0 VSS
port 2 nsew ground bidirectional abutment
<< end >>
