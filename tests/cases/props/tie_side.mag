magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797952025
<< nwell >>
rect -41 328 233 674
<< nsubdiff >>
rect 20 525 80 578
rect 20 493 34 525
rect 66 493 80 525
rect 20 440 80 493
<< nsubdiffcont >>
rect 34 493 66 525
<< metal1 >>
rect 0 645 192 699
rect 0 -27 192 27
<< labels >>
rlabel metal1 s 0 645 192 699 0 VDD
port 1 nsew power bidirectional abutment
rlabel metal1 s 0 -27 192 27 0 VSS
port 2 nsew ground bidirectional abutment
<< end >>
