magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -41 328 233 674
<< nsubdiff >>
rect 71 400 121 598
<< metal1 >>
rect 0 645 192 699
rect 0 -27 192 27
<< end >>
