* sensor_pullin: one-sided voltage at which the mass snaps to its end stop

.include @ROOT@/bench/sensor.sp
vm mass 0 0
vp senp 0 0
vn senn 0 0
xs mass senp senn sensor accel=0

.control
set num_threads=1
dc vp 0.90 1.00 0.0005
meas dc v_pullin when v(n.xs.nelem#xpos)=1000 rise=1
print v_pullin
.endc
.end
