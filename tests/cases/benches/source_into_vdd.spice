.subckt lna RFIN RFOUT VDD VSS
rtop VDD d1 500
rmiddle d1 s1 400
rbottom s1 VSS 100
ipush VSS VDD 3m
.ends
