magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -41 328 521 674
<< ndiff >>
rect 33 70 101 198
rect 127 70 209 198
rect 235 70 311 198
rect 337 70 405 198
<< nmos >>
rect 101 70 127 198
rect 209 70 235 198
rect 311 70 337 198
<< pdiff >>
rect 33 400 101 608
rect 127 400 209 608
rect 235 400 311 608
rect 337 400 405 608
<< pmos >>
rect 101 400 127 608
rect 209 400 235 608
rect 311 400 337 608
<< ndc >>
rect 47 84 79 116
rect 47 152 79 184
rect 152 84 184 116
rect 152 152 184 184
rect 257 84 289 116
rect 257 152 289 184
rect 359 84 391 116
rect 359 152 391 184
<< pdc >>
rect 47 414 79 446
rect 47 482 79 514
rect 47 550 79 582
rect 152 414 184 446
rect 152 482 184 514
rect 152 550 184 582
rect 257 414 289 446
rect 257 482 289 514
rect 257 550 289 582
rect 359 414 391 446
rect 359 482 391 514
rect 359 550 391 582
<< poly >>
rect 101 34 127 70
rect 101 198 127 400
rect 101 608 127 644
rect 101 312 161 372
rect 209 30 337 56
rect 209 56 235 70
rect 311 56 337 70
rect 209 198 235 400
rect 311 198 337 400
rect 209 608 235 644
rect 311 608 337 644
rect 165 216 235 276
<< pc >>
rect 115 326 147 358
rect 179 230 211 262
<< m1 >>
rect 0 -27 480 27
rect 0 645 480 699
rect 47 74 79 592
rect 47 230 221 262
rect 152 0 184 194
rect 359 0 391 194
rect 152 404 184 672
rect 359 404 391 672
rect 257 74 289 592
rect 211 315 365 357
rect 115 304 173 368
<< labels >>
rlabel metal1 s 115 315 173 357 0 A
port 1 nsew signal input
rlabel metal1 s 211 315 269 357 0 X
port 2 nsew signal output
rlabel metal1 s 0 645 480 699 0 VDD
port 3 nsew power bidirectional abutment
rlabel metal1 s 0 -27 480 27 0 VSS
port 4 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 480 672
string LEFclass CORE
string LEFsite WoSite
string LEFsymmetry X Y
string MASKHINTS_PSD -15 328 495 672
<< end >>
