magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797952025
<< nwell >>
rect -41 328 233 674
<< psubdiff >>
rect 66 160 126 184
rect 66 128 80 160
rect 112 128 126 160
rect 66 92 126 128
rect 66 60 80 92
rect 112 60 126 92
rect 66 46 126 60
<< nsubdiff >>
rect 66 554 126 578
rect 66 522 80 554
rect 112 522 126 554
rect 66 486 126 522
rect 66 454 80 486
rect 112 454 126 486
rect 66 440 126 454
<< psubdiffcont >>
rect 80 128 112 160
rect 80 60 112 92
<< nsubdiffcont >>
rect 80 522 112 554
rect 80 454 112 486
<< metal1 >>
rect 0 645 192 699
rect 80 554 112 645
rect 80 486 112 522
rect 80 444 112 454
rect 80 160 112 170
rect 80 92 112 128
rect 80 27 112 60
rect 0 -27 192 27
<< labels >>
rlabel metal1 s 0 645 192 699 0 VDD
port 1 nsew power bidirectional abutment
rlabel metal1 s 0 -27 192 27 0 VSS
port 2 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 192 672
string LEFclass CORE WELLTAP
string LEFsite WoSite
string LEFsymmetry X Y
string MASKHINTS_PSD -15 328 207 434 -15 434 60 584 132 434 207 584 -15 584 207 672
<< end >>
