magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 2674 2864 2699
rect -2041 -1672 2905 2674
rect -2000 -2027 2864 -1672
<< nwell >>
rect -41 328 905 674
<< nmos >>
rect 89 182 115 266
rect 227 182 253 266
rect 359 182 385 266
rect 517 182 543 266
rect 636 182 662 266
rect 738 124 764 266
<< pmos >>
rect 89 417 115 549
rect 227 417 253 549
rect 359 417 385 549
rect 517 417 543 549
rect 636 417 662 549
rect 738 390 764 612
<< ndiff >>
rect 21 228 89 266
rect 21 196 35 228
rect 67 196 89 228
rect 21 182 89 196
rect 115 228 227 266
rect 115 196 155 228
rect 187 196 227 228
rect 115 182 227 196
rect 253 228 359 266
rect 253 196 305 228
rect 337 196 359 228
rect 253 182 359 196
rect 385 228 517 266
rect 385 196 435 228
rect 467 196 517 228
rect 385 182 517 196
rect 543 228 636 266
rect 543 196 582 228
rect 614 196 636 228
rect 543 182 636 196
rect 662 228 738 266
rect 662 196 684 228
rect 716 196 738 228
rect 662 182 738 196
rect 684 124 738 182
rect 764 238 832 266
rect 764 206 786 238
rect 818 206 832 238
rect 764 170 832 206
rect 764 138 786 170
rect 818 138 832 170
rect 764 124 832 138
<< pdiff >>
rect 684 549 738 612
rect 21 535 89 549
rect 21 503 35 535
rect 67 503 89 535
rect 21 417 89 503
rect 115 535 227 549
rect 115 503 155 535
rect 187 503 227 535
rect 115 417 227 503
rect 253 535 359 549
rect 253 503 305 535
rect 337 503 359 535
rect 253 417 359 503
rect 385 535 517 549
rect 385 503 435 535
rect 467 503 517 535
rect 385 417 517 503
rect 543 535 636 549
rect 543 503 582 535
rect 614 503 636 535
rect 543 417 636 503
rect 662 535 738 549
rect 662 503 684 535
rect 716 503 738 535
rect 662 417 738 503
rect 684 390 738 417
rect 764 572 832 612
rect 764 540 786 572
rect 818 540 832 572
rect 764 504 832 540
rect 764 472 786 504
rect 818 472 832 504
rect 764 436 832 472
rect 764 404 786 436
rect 818 404 832 436
rect 764 390 832 404
<< ndiffc >>
rect 35 196 67 228
rect 155 196 187 228
rect 305 196 337 228
rect 435 196 467 228
rect 582 196 614 228
rect 684 196 716 228
rect 786 206 818 238
rect 786 138 818 170
<< pdiffc >>
rect 35 503 67 535
rect 155 503 187 535
rect 305 503 337 535
rect 435 503 467 535
rect 582 503 614 535
rect 684 503 716 535
rect 786 540 818 572
rect 786 472 818 504
rect 786 404 818 436
<< poly >>
rect 89 626 385 652
rect 89 549 115 626
rect 227 549 253 585
rect 359 549 385 626
rect 421 626 764 652
rect 421 609 481 626
rect 738 612 764 626
rect 421 577 435 609
rect 467 577 481 609
rect 421 563 481 577
rect 517 549 543 585
rect 636 549 662 585
rect 89 375 115 417
rect 227 375 253 417
rect 89 361 149 375
rect 89 329 103 361
rect 135 329 149 361
rect 89 315 149 329
rect 210 361 270 375
rect 210 329 224 361
rect 256 329 270 361
rect 359 364 385 417
rect 517 402 543 417
rect 500 388 560 402
rect 359 338 447 364
rect 500 356 514 388
rect 546 356 560 388
rect 500 342 560 356
rect 636 375 662 417
rect 636 361 696 375
rect 210 315 270 329
rect 89 266 115 315
rect 227 266 253 315
rect 421 306 447 338
rect 636 329 650 361
rect 682 329 696 361
rect 636 315 696 329
rect 359 266 385 302
rect 421 280 543 306
rect 517 266 543 280
rect 636 266 662 315
rect 738 266 764 390
rect 89 145 115 182
rect 227 145 253 182
rect 21 95 81 109
rect 21 63 35 95
rect 67 75 81 95
rect 359 75 385 182
rect 517 145 543 182
rect 636 145 662 182
rect 500 95 560 109
rect 500 75 514 95
rect 67 63 514 75
rect 546 63 560 95
rect 738 88 764 124
rect 21 49 560 63
<< polycont >>
rect 435 577 467 609
rect 103 329 135 361
rect 224 329 256 361
rect 514 356 546 388
rect 650 329 682 361
rect 35 63 67 95
rect 514 63 546 95
<< metal1 >>
rect 0 645 864 699
rect 35 535 67 545
rect 35 228 67 503
rect 155 535 187 645
rect 425 577 435 609
rect 467 577 477 609
rect 155 493 187 503
rect 305 535 337 545
rect 211 399 269 441
rect 103 361 173 371
rect 135 329 173 361
rect 103 315 173 329
rect 224 361 256 399
rect 224 319 256 329
rect 35 95 67 196
rect 155 228 187 238
rect 25 63 35 95
rect 67 63 77 95
rect 155 27 187 196
rect 305 228 337 503
rect 305 186 337 196
rect 435 535 467 577
rect 435 228 467 503
rect 582 535 614 545
rect 435 186 467 196
rect 514 388 546 398
rect 514 95 546 356
rect 582 228 614 503
rect 684 535 716 645
rect 684 493 716 503
rect 786 572 818 582
rect 786 504 818 540
rect 786 436 818 472
rect 650 361 682 371
rect 786 357 818 404
rect 682 329 749 357
rect 650 315 749 329
rect 786 315 845 357
rect 786 238 818 315
rect 582 186 614 196
rect 684 228 716 238
rect 504 63 514 95
rect 546 63 556 95
rect 684 27 716 196
rect 786 170 818 206
rect 786 128 818 138
rect 0 -27 864 27
<< labels >>
rlabel metal1 211 399 269 441 0 A0
port 1 nsew signal input
rlabel metal1 691 315 749 357 0 A1
port 2 nsew signal input
rlabel metal1 115 315 173 357 0 S
port 3 nsew signal input
rlabel metal1 787 315 845 357 0 X
port 4 nsew signal output
rlabel metal1 0 645 864 699 0 VDD
port 5 nsew power bidirectional abutment
rlabel metal1 0 -27 864 27 0 VSS
port 6 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 864 672
string LEFclass CORE
string LEFsite WoSite
string LEFsymmetry X Y
string MASKHINTS_PSD -15 328 879 672
<< end >>
