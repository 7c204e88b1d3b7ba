magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797952025
<< nwell >>
rect -41 328 329 674
<< nmos >>
rect 172 138 198 266
<< pmos >>
rect 172 390 198 598
<< ndiff >>
rect 104 252 172 266
rect 104 220 118 252
rect 150 220 172 252
rect 104 184 172 220
rect 104 152 118 184
rect 150 152 172 184
rect 104 138 172 152
rect 198 252 266 266
rect 198 220 220 252
rect 252 220 266 252
rect 198 184 266 220
rect 198 152 220 184
rect 252 152 266 184
rect 198 138 266 152
<< pdiff >>
rect 104 572 172 598
rect 104 540 118 572
rect 150 540 172 572
rect 104 504 172 540
rect 104 472 118 504
rect 150 472 172 504
rect 104 436 172 472
rect 104 404 118 436
rect 150 404 172 436
rect 104 390 172 404
rect 198 572 266 598
rect 198 540 220 572
rect 252 540 266 572
rect 198 504 266 540
rect 198 472 220 504
rect 252 472 266 504
rect 198 436 266 472
rect 198 404 220 436
rect 252 404 266 436
rect 198 390 266 404
<< ndiffc >>
rect 118 220 150 252
rect 118 152 150 184
rect 220 220 252 252
rect 220 152 252 184
<< pdiffc >>
rect 118 540 150 572
rect 118 472 150 504
rect 118 404 150 436
rect 220 540 252 572
rect 220 472 252 504
rect 220 404 252 436
<< poly >>
rect 172 598 198 634
rect 172 358 198 390
rect 114 344 198 358
rect 114 312 128 344
rect 160 312 198 344
rect 114 298 198 312
rect 172 266 198 298
rect 172 102 198 138
<< polycont >>
rect 128 312 160 344
<< metal1 >>
rect 211 315 269 357
rect 90 302 115 357
rect 0 645 288 699
rect 118 572 150 645
rect 211 572 269 609
rect 211 567 220 572
rect 118 504 150 540
rect 118 436 150 472
rect 118 394 150 404
rect 252 567 269 572
rect 220 504 252 540
rect 220 436 252 472
rect 115 344 173 357
rect 115 312 128 344
rect 160 312 173 344
rect 115 302 173 312
rect 118 252 150 262
rect 118 184 150 220
rect 118 27 150 152
rect 220 252 252 404
rect 220 184 252 220
rect 220 105 252 152
rect 211 63 269 105
rect 0 -27 288 27
<< labels >>
rlabel metal1 s 115 315 173 357 0 A
port 1 nsew signal input
rlabel metal1 s 211 63 269 105 0 Y
port 2 nsew signal output
rlabel metal1 s 0 645 288 699 0 VDD
port 3 nsew power bidirectional abutment
rlabel metal1 s 0 -27 288 27 0 VSS
port 4 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 288 672
string LEFclass CORE
string LEFsite WoSite
string LEFsymmetry X Y
string MASKHINTS_PSD -15 328 303 672
<< end >>
