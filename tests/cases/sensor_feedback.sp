* sensor_feedback: one-sided 1 us feedback phase against -8 g leaves the mass centred

* The element is driven directly: the routing resistance in series with
* C0 rounds the edges and is a property of the bench, not of the element.
nelem mass senp senn sensor_element
.model sensor_element accel_sensor accel=-8
vm mass 0 0
vp senp 0 dc 0 pulse(0 1 0 1n 1n 999n 4u)
vn senn 0 0

.control
set num_threads=1
tran 20n 1.2m
meas tran x_nm avg v(nelem#xpos) from=0.8m to=1.2m
print x_nm
.endc
.end
