* Start-up loop at 14.318 MHz, switch spread 0.854, offset -3 mV

.include ../../benches/model/loop_ideal.sp

.param crystal=14 vdd=1.1 rm=125
.param start_code=4 run_code=22 count=27 blank=12.5n
.param spread=0.854 offset=-3m

.end
