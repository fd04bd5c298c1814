magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ptap >>
rect 0 0 400 34
rect 0 34 18 66
rect 382 34 400 66
rect 0 66 400 100
<< ptapc >>
rect 18 34 382 66
<< metal1 >>
rect 0 20 400 80
<< end >>
