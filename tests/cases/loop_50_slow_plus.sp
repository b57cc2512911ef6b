* Start-up loop at 50 MHz, switch spread 1.545, offset +3 mV

.include ../../benches/model/loop_ideal.sp

.param crystal=50 vdd=1.1 rm=125
.param start_code=17 run_code=31 count=68 blank=2.5n
.param spread=1.545 offset=3m

.end
