zcheck2
iz 0 a dc 0 ac 1
r1 a 0 1k
cx a 0 10e-12
.control
ac lin 3 1e6 3e6
print abs(v(a))
.endc
.end
