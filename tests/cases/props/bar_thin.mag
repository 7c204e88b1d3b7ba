magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797952025
<< nwell >>
rect -41 328 233 674
<< nsubdiff >>
rect 66 552 126 605
rect 66 520 80 552
rect 112 520 126 552
rect 66 467 126 520
<< nsubdiffcont >>
rect 80 520 112 552
<< metal1 >>
rect 0 645 192 699
rect 0 -27 192 27
<< labels >>
rlabel metal1 s 0 645 192 699 0 VDD
port 1 nsew power bidirectional abutment
rlabel metal1 s 0 -27 192 27 0 VSS
port 2 nsew ground bidirectional abutment
<< end >>
