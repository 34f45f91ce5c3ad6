comment test
r1 a 0 1k $ inline dollar comment
r2 a b 2k ; inline semicolon
v1 b 0 1
.control
op
print v(a)
.endc
.end
