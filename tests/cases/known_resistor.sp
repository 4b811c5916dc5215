* known resistor: 1 V across 9 kOhm and the 1 kOhm termination gives exactly 100 uA
v1 a 0 1.0
r1 a ioutp 9k
rtermp ioutp 0 1k
.control
op
let ifs = v(ioutp) / 1000
print ifs
.endc
.end
