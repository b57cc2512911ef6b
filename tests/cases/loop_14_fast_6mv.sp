* Start-up loop at 14.318 MHz with 6 mV of offset at the fast end

* The specification allows 6 mV of offset at 3 sigma.

.include ../../benches/model/loop_ideal.sp

.param crystal=14 vdd=1.1 rm=125
.param spread=0.829 offset=6m

.end
