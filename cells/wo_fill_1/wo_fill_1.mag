magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797952026
<< nwell >>
rect -41 328 137 674
<< metal1 >>
rect 0 645 96 699
rect 0 -27 96 27
<< labels >>
rlabel metal1 s 0 645 96 699 0 VDD
port 1 nsew power bidirectional abutment
rlabel metal1 s 0 -27 96 27 0 VSS
port 2 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 96 672
string LEFclass CORE SPACER
string LEFsite WoSite
string LEFsymmetry X Y
string MASKHINTS_PSD -15 328 111 672
<< end >>
