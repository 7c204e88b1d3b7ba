magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 2674 3056 2699
rect -2041 -1672 3097 2674
rect -2000 -2027 3056 -1672
<< nwell >>
rect -41 328 1097 674
<< nmos >>
rect 89 124 115 252
rect 249 124 275 252
rect 351 168 377 252
rect 475 168 501 252
rect 599 168 625 252
rect 701 168 727 252
rect 939 112 965 252
<< pmos >>
rect 89 412 115 612
rect 249 412 275 612
rect 351 412 377 544
rect 475 412 501 544
rect 599 412 625 544
rect 701 412 727 544
rect 939 432 965 612
<< ndiff >>
rect 21 238 89 252
rect 21 206 35 238
rect 67 206 89 238
rect 21 124 89 206
rect 115 170 249 252
rect 115 138 166 170
rect 198 138 249 170
rect 115 124 249 138
rect 275 238 351 252
rect 275 206 297 238
rect 329 206 351 238
rect 275 168 351 206
rect 377 214 475 252
rect 377 182 413 214
rect 445 182 475 214
rect 377 168 475 182
rect 501 214 599 252
rect 501 182 535 214
rect 567 182 599 214
rect 501 168 599 182
rect 625 214 701 252
rect 625 182 647 214
rect 679 182 701 214
rect 625 168 701 182
rect 727 214 829 252
rect 727 182 783 214
rect 815 182 829 214
rect 727 168 829 182
rect 871 226 939 252
rect 871 194 885 226
rect 917 194 939 226
rect 275 124 333 168
rect 871 158 939 194
rect 871 126 885 158
rect 917 126 939 158
rect 871 112 939 126
rect 965 226 1033 252
rect 965 194 987 226
rect 1019 194 1033 226
rect 965 158 1033 194
rect 965 126 987 158
rect 1019 126 1033 158
rect 965 112 1033 126
<< pdiff >>
rect 21 526 89 612
rect 21 494 35 526
rect 67 494 89 526
rect 21 458 89 494
rect 21 426 35 458
rect 67 426 89 458
rect 21 412 89 426
rect 115 590 249 612
rect 115 558 166 590
rect 198 558 249 590
rect 115 522 249 558
rect 115 490 166 522
rect 198 490 249 522
rect 115 412 249 490
rect 275 544 333 612
rect 871 574 939 612
rect 275 526 351 544
rect 275 494 297 526
rect 329 494 351 526
rect 275 458 351 494
rect 275 426 297 458
rect 329 426 351 458
rect 275 412 351 426
rect 377 530 475 544
rect 377 498 413 530
rect 445 498 475 530
rect 377 412 475 498
rect 501 530 599 544
rect 501 498 535 530
rect 567 498 599 530
rect 501 412 599 498
rect 625 530 701 544
rect 625 498 647 530
rect 679 498 701 530
rect 625 412 701 498
rect 727 530 829 544
rect 727 498 783 530
rect 815 498 829 530
rect 727 412 829 498
rect 871 542 885 574
rect 917 542 939 574
rect 871 506 939 542
rect 871 474 885 506
rect 917 474 939 506
rect 871 432 939 474
rect 965 574 1033 612
rect 965 542 987 574
rect 1019 542 1033 574
rect 965 506 1033 542
rect 965 474 987 506
rect 1019 474 1033 506
rect 965 432 1033 474
<< ndiffc >>
rect 35 206 67 238
rect 166 138 198 170
rect 297 206 329 238
rect 413 182 445 214
rect 535 182 567 214
rect 647 182 679 214
rect 783 182 815 214
rect 885 194 917 226
rect 885 126 917 158
rect 987 194 1019 226
rect 987 126 1019 158
<< pdiffc >>
rect 35 494 67 526
rect 35 426 67 458
rect 166 558 198 590
rect 166 490 198 522
rect 297 494 329 526
rect 297 426 329 458
rect 413 498 445 530
rect 535 498 567 530
rect 647 498 679 530
rect 783 498 815 530
rect 885 542 917 574
rect 885 474 917 506
rect 987 542 1019 574
rect 987 474 1019 506
<< poly >>
rect 89 612 115 648
rect 249 612 275 648
rect 351 626 965 652
rect 351 609 439 626
rect 351 577 393 609
rect 425 577 439 609
rect 351 563 439 577
rect 351 544 377 563
rect 475 544 501 580
rect 599 544 625 626
rect 779 609 839 626
rect 939 612 965 626
rect 701 544 727 580
rect 779 577 793 609
rect 825 577 839 609
rect 779 563 839 577
rect 89 394 115 412
rect 89 380 159 394
rect 89 348 113 380
rect 145 348 159 380
rect 89 334 159 348
rect 89 252 115 334
rect 249 326 275 412
rect 351 354 377 412
rect 475 354 501 412
rect 599 376 625 412
rect 701 358 727 412
rect 939 396 965 432
rect 351 328 439 354
rect 475 328 563 354
rect 195 312 275 326
rect 195 280 209 312
rect 241 280 275 312
rect 413 292 439 328
rect 537 292 563 328
rect 701 344 761 358
rect 701 312 715 344
rect 747 312 761 344
rect 701 298 761 312
rect 939 326 1009 340
rect 195 266 275 280
rect 249 252 275 266
rect 351 252 377 288
rect 413 266 501 292
rect 537 266 625 292
rect 475 252 501 266
rect 599 252 625 266
rect 701 252 727 298
rect 939 294 963 326
rect 995 294 1009 326
rect 939 280 1009 294
rect 939 252 965 280
rect 89 88 115 124
rect 249 88 275 124
rect 351 109 377 168
rect 475 132 501 168
rect 351 95 439 109
rect 351 63 393 95
rect 425 75 439 95
rect 599 75 625 168
rect 701 132 727 168
rect 779 95 839 109
rect 779 75 793 95
rect 425 63 793 75
rect 825 75 839 95
rect 939 75 965 112
rect 825 63 965 75
rect 351 49 965 63
<< polycont >>
rect 393 577 425 609
rect 793 577 825 609
rect 113 348 145 380
rect 209 280 241 312
rect 715 312 747 344
rect 963 294 995 326
rect 393 63 425 95
rect 793 63 825 95
<< metal1 >>
rect 0 645 1056 699
rect 166 590 393 609
rect 198 577 393 590
rect 425 577 435 609
rect 535 577 747 609
rect 35 533 67 536
rect 27 526 69 533
rect 27 494 35 526
rect 67 494 69 526
rect 27 475 69 494
rect 166 522 198 558
rect 166 480 198 490
rect 297 526 329 536
rect 35 458 67 475
rect 35 312 67 426
rect 297 458 329 494
rect 413 530 445 540
rect 413 449 445 498
rect 535 530 567 577
rect 329 426 357 449
rect 297 391 357 426
rect 411 391 453 449
rect 297 380 329 391
rect 103 348 113 380
rect 145 348 329 380
rect 35 280 209 312
rect 241 280 251 312
rect 35 238 67 280
rect 35 196 67 206
rect 297 238 329 348
rect 297 196 329 206
rect 413 214 445 391
rect 535 365 567 498
rect 647 530 679 540
rect 647 449 679 498
rect 603 391 679 449
rect 507 307 567 365
rect 166 170 198 180
rect 413 172 445 182
rect 535 214 567 307
rect 535 172 567 182
rect 647 214 679 391
rect 715 344 747 577
rect 715 302 747 312
rect 783 577 793 609
rect 825 577 835 609
rect 783 530 815 577
rect 783 292 815 498
rect 885 574 917 584
rect 885 506 917 542
rect 885 428 917 474
rect 987 574 1019 645
rect 987 506 1019 542
rect 987 464 1019 474
rect 885 396 995 428
rect 963 326 995 396
rect 953 294 963 326
rect 995 294 1005 326
rect 783 260 917 292
rect 885 226 917 260
rect 647 172 679 182
rect 783 214 815 224
rect 166 95 198 138
rect 783 95 815 182
rect 885 158 917 194
rect 885 116 917 126
rect 987 226 1019 236
rect 987 158 1019 194
rect 166 63 393 95
rect 425 63 435 95
rect 783 63 793 95
rect 825 63 835 95
rect 987 27 1019 126
rect 0 -27 1056 27
<< labels >>
rlabel metal1 315 391 357 449 0 A
port 1 nsew signal input
rlabel metal1 27 475 69 533 0 B
port 2 nsew signal input
rlabel metal1 507 307 549 365 0 CI
port 3 nsew signal input
rlabel metal1 603 391 645 449 0 S
port 4 nsew signal output
rlabel metal1 411 391 453 449 0 CO
port 5 nsew signal output
rlabel metal1 0 645 1056 699 0 VDD
port 6 nsew power bidirectional abutment
rlabel metal1 0 -27 1056 27 0 VSS
port 7 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1056 672
string LEFclass CORE
string LEFsite WoSite
string LEFsymmetry X Y
string MASKHINTS_PSD -15 328 1071 672
<< end >>
