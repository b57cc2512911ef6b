* Start-up loop at 14.318 MHz with 4 mV of offset at the fast end

* Past the 3 mV that the start window holds, the on-side node crosses the
* threshold inside the blanking after each flip and stays above it, because
* the motional signal is still smaller than the offset. A control that drops
* such a detection freezes PH for good. This control toggles PH when the
* blanking ends, so the loop runs at the blanking rate and does not start
* either. The case checks only that PH keeps toggling.
* expect: toggling

.include ../../benches/model/loop_ideal.sp

.param crystal=14 vdd=1.1 rm=125
.param spread=0.829 offset=4m

.end
