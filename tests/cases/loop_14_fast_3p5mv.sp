* Start-up loop at 14.318 MHz with 3.5 mV of offset at the fast end

* Just past the 3 mV of the matrix the first decisions at the start code come
* before T/4, the crystal holds only about 13 uA at the code step, and the run
* code then relaxes at the blanking rate.

.include ../../benches/model/loop_ideal.sp

.param crystal=14 vdd=1.1 rm=125
.param spread=0.829 offset=3.5m

.end
