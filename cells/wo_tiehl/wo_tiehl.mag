magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -41 328 425 674
<< ndiff >>
rect 21 98 89 198
rect 115 98 191 198
rect 217 98 285 198
<< nmos >>
rect 89 98 115 198
rect 191 98 217 198
<< pdiff >>
rect 21 400 89 556
rect 115 400 191 556
rect 217 400 285 556
<< pmos >>
rect 89 400 115 556
rect 191 400 217 556
<< ndc >>
rect 35 132 67 164
rect 137 132 169 164
rect 239 132 271 164
<< pdc >>
rect 35 428 67 460
rect 35 496 67 528
rect 137 428 169 460
rect 137 496 169 528
rect 239 428 271 460
rect 239 496 271 528
<< poly >>
rect 89 62 115 98
rect 89 198 115 400
rect 89 556 115 592
rect 72 216 132 276
rect 191 62 217 98
rect 191 198 217 400
rect 191 556 217 592
rect 174 312 234 372
<< pc >>
rect 86 230 118 262
rect 188 326 220 358
<< m1 >>
rect 0 -27 384 27
rect 0 645 384 699
rect 35 122 67 262
rect 35 230 128 262
rect 35 418 67 538
rect 19 399 77 441
rect 137 0 169 174
rect 137 418 169 672
rect 239 80 271 174
rect 211 147 269 189
rect 239 326 271 538
rect 178 326 271 358
<< labels >>
rlabel metal1 s 19 399 77 441 0 HI
port 1 nsew signal output
rlabel metal1 s 211 147 269 189 0 LO
port 2 nsew signal output
rlabel metal1 s 0 645 384 699 0 VDD
port 3 nsew power bidirectional abutment
rlabel metal1 s 0 -27 384 27 0 VSS
port 4 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 384 672
string LEFclass CORE
string LEFsite WoSite
string LEFsymmetry X Y
string MASKHINTS_PSD -15 328 399 672
<< end >>
