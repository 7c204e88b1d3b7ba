magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797952025
<< nwell >>
rect -41 328 233 674
<< nsubdiff >>
rect 62 512 130 552
rect 62 480 80 512
rect 112 480 130 512
rect 62 440 130 480
<< nsubdiffcont >>
rect 80 480 112 512
<< metal1 >>
rect 0 645 192 699
rect 0 -27 192 27
<< labels >>
rlabel metal1 s 0 645 192 699 0 VDD
port 1 nsew power bidirectional abutment
rlabel metal1 s 0 -27 192 27 0 VSS
port 2 nsew ground bidirectional abutment
<< end >>
