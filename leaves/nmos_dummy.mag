magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ndiff >>
rect -30 0 -16 400
rect -16 0 16 14
rect -16 386 16 400
rect 16 0 38 400
rect 64 0 86 400
rect 86 0 118 14
rect 86 386 118 400
rect 118 0 132 400
<< nmos >>
rect 38 0 64 400
<< ndiffc >>
rect -16 14 16 386
rect 86 14 118 386
<< poly >>
rect 38 400 64 436
rect 38 -36 64 0
rect 21 -96 81 -82
rect 21 -82 35 -50
rect 67 -82 81 -50
rect 21 -50 81 -36
<< polycont >>
rect 35 -82 67 -50
<< metal1 >>
rect -21 -40 21 396
rect 81 -40 123 396
rect -21 -92 123 -40
<< end >>
