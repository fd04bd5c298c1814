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
rect 38 -36 64 0
rect 38 400 64 436
rect -30 436 132 450
rect -30 450 35 482
rect 67 450 132 482
rect -30 482 132 496
<< polycont >>
rect 35 450 67 482
<< metal1 >>
rect -21 4 21 396
rect 81 4 123 396
rect -30 440 132 492
<< via1 >>
rect -20 20 20 140
rect 82 260 122 380
<< metal2 >>
rect -21 10 21 150
rect 81 250 123 390
<< end >>
