magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -41 328 809 674
<< ndiff >>
rect 26 124 94 224
rect 120 124 298 224
rect 324 124 444 224
rect 470 124 538 224
rect 580 124 648 224
rect 674 124 742 224
<< nmos >>
rect 94 124 120 224
rect 298 124 324 224
rect 444 124 470 224
rect 648 124 674 224
<< pdiff >>
rect 26 393 94 549
rect 120 393 188 549
rect 230 393 298 549
rect 324 393 444 549
rect 470 393 538 549
rect 580 393 648 549
rect 674 393 742 549
<< pmos >>
rect 94 393 120 549
rect 298 393 324 549
rect 444 393 470 549
rect 648 393 674 549
<< ndc >>
rect 40 144 72 176
rect 142 144 174 176
rect 368 144 400 176
rect 492 144 524 176
rect 594 144 626 176
rect 696 144 728 176
<< pdc >>
rect 40 495 72 527
rect 142 495 174 527
rect 244 495 276 527
rect 368 495 400 527
rect 492 495 524 527
rect 594 495 626 527
rect 696 495 728 527
<< poly >>
rect 94 88 120 124
rect 94 224 120 393
rect 94 549 120 647
rect 108 563 168 623
rect 94 621 470 647
rect 298 88 324 124
rect 298 224 324 393
rect 298 549 324 585
rect 298 316 358 376
rect 444 88 470 124
rect 444 224 470 298
rect 410 238 470 298
rect 444 340 470 393
rect 444 549 470 647
rect 648 109 674 124
rect 648 224 674 393
rect 648 549 674 563
rect 604 49 664 109
rect 604 563 664 623
rect 664 49 674 109
rect 664 563 674 623
<< pc >>
rect 122 577 154 609
rect 312 330 344 362
rect 424 252 456 284
rect 618 63 650 95
rect 618 577 650 609
<< m1 >>
rect 244 399 276 485
rect 211 399 269 441
rect 0 -27 768 27
rect 0 645 768 699
rect 40 27 72 186
rect 696 27 728 186
rect 40 485 72 645
rect 696 485 728 645
rect 142 144 174 527
rect 132 144 184 176
rect 132 495 184 527
rect 142 252 456 284
rect 424 242 456 294
rect 244 485 276 609
rect 112 567 276 609
rect 368 63 400 186
rect 368 63 660 95
rect 368 485 400 609
rect 368 572 660 609
rect 492 144 524 527
rect 482 144 534 176
rect 482 495 534 527
rect 302 330 524 362
rect 499 399 557 441
rect 594 144 626 527
rect 584 144 636 176
rect 584 495 636 527
rect 595 315 653 357
<< labels >>
rlabel metal1 s 115 567 173 609 0 A
port 1 nsew signal input
rlabel metal1 s 499 399 557 441 0 B
port 2 nsew signal input
rlabel metal1 s 595 315 653 357 0 Y
port 3 nsew signal output
rlabel metal1 s 0 645 768 699 0 VDD
port 4 nsew power bidirectional abutment
rlabel metal1 s 0 -27 768 27 0 VSS
port 5 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 768 672
string LEFclass CORE
string LEFsite WoSite
string LEFsymmetry X Y
string MASKHINTS_PSD -15 328 783 672
<< end >>
