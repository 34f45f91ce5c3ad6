comparator loop gain
.include header.spice
.include @ROOT@/ip/comparator.spice
vdd vdd 0 {vdd}
ib vdd ibias 10u
ven en 0 {vdd}
cin in 0 @CIN@
xdut in en ibias out vdd 0 comparator
* split copy of the input stage on the same bias
cinb inb 0 @CIN@
xloop inb sense xb xdut.nbias xdut.pbias xdut.enb vdd 0 comparator_front
xdy yb xb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=65 ps=65
vy yb 0 0.9
lbreak inb sense 1t
cbreak sense drive 1t
vac drive 0 0 ac 1
.control
set num_threads=1
ac dec 40 1k 10g
let t = -v(inb)/v(sense)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac pm find tph when tdb=0
meas ac dc_gain find tdb at=1k
let pm_deg = pm
print pm_deg
.endc
.end
