magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ptap >>
rect 0 0 100 34
rect 0 34 34 66
rect 66 34 100 66
rect 0 66 100 100
<< ptapc >>
rect 34 34 66 66
<< metal1 >>
rect 0 0 100 100
<< end >>
