* a deck that runs but prints no reading
v1 a 0 1.0
r1 a 0 9k
.control
op
.endc
.end
