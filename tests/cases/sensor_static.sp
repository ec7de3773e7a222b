* sensor_static: static sensitivity from the small-signal capacitances at 1 g

.include @ROOT@/bench/sensor.sp
vm mass 0 dc 0 ac 1
vp senp 0 0
vn senn 0 0
xs mass senp senn sensor accel=1

.control
set num_threads=1
ac lin 1 1k 1k
let cp = mag(i(vp)) / (2*pi*1k)
let cn = mag(i(vn)) / (2*pi*1k)
let dc_ff = (cp - cn) * 1e15
print dc_ff
.endc
.end
