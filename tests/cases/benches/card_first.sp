.param a=1
.control
op
echo "x = 1"
.endc
.end
