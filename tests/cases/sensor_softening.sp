* sensor_softening: displacement at 1 g with both electrodes at 0 and at 0.5 V

.include @ROOT@/bench/sensor.sp
vm mass 0 0
vp senp 0 0
vn senn 0 0
xs mass senp senn sensor accel=1

.control
set num_threads=1
op
alter vp dc = 0.5
alter vn dc = 0.5
op
let ratio = op2.v(n.xs.nelem#xpos) / op1.v(n.xs.nelem#xpos)
print ratio
.endc
.end
