* guard_ring_tc input-referred offset

* The p-channel pair inside the rings is measured as the n-channel pair is:
* both gates at vss, both drains 0.3 V above it, and a servo that drives the
* gate difference until the drain currents are equal. offset_mv is the
* voltage in series with g1 that models the mismatch.

.param tail_current=20u
.param servo_gain=1e7

* supplies and tail
Vdd vdd 0 {vdd}
Vcommon cm 0 0
Vdrain dref 0 0.3
Vsense1 d1 dref 0
Vsense2 d2 dref 0
Itail vdd s {tail_current}
Vss vss 0 0

* device under test
xdut d1 d2 g1 g2 s vdd vss guard_ring_tc

* servo on the drain current difference
Bservo servo 0 V = {servo_gain}*(i(Vsense1)-i(Vsense2))
Egate1 g1 cm servo 0 0.5
Egate2 g2 cm servo 0 -0.5

.control
op
let offset_mv = -1000*v(servo)
print offset_mv
.endc
