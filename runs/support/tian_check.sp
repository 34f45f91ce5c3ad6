tian method check
* amplifier -10 with 1k output resistance into a 1k load, true loop gain 5
e1 x0 0 y 0 -10
ro x0 x 1k
rin y 0 1k
cin y 0 1n
vp y x dc 0 ac 0
iz 0 x dc 0 ac 0
.control
alter vp ac = 1
alter iz ac = 0
ac dec 5 1 1meg
let tv = -v(x)/v(y)
alter vp ac = 0
alter iz ac = 1
ac dec 5 1 1meg
let ti = -(i(vp)+1)/i(vp)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
print mag(t) ph(t)
.endc
.end
