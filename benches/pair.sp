* cc_pair_tc input-referred offset

* Both gates sit near vdd and both drains 0.3 V below it, as in the
* comparator. The servo drives the gate difference until the drain currents
* are equal; offset_mv is then the voltage in series with g1 that models the
* mismatch, which the servo cancels.

.param tail_current=20u
.param servo_gain=1e7

* supplies and tail
Vcommon cm 0 {vdd}
Vdrain dref 0 {vdd-0.3}
Vsense1 dref d1 0
Vsense2 dref d2 0
Itail s 0 {tail_current}
Vss vss 0 0

* device under test
xdut d1 d2 g1 g2 s vss cc_pair_tc

* servo on the drain current difference
Bservo servo 0 V = {-servo_gain}*(i(Vsense1)-i(Vsense2))
Egate1 g1 cm servo 0 0.5
Egate2 g2 cm servo 0 -0.5

.control
op
let offset_mv = -1000*v(servo)
print offset_mv
.endc
