* Start-up loop at 14.318 MHz, slow end, with ripple on the supply

* A sine of 2 mV at 30 MHz on the board supply, against a kick signal of 1 mV
* to 2 mV across the start code.

.include ../../benches/model/loop_ideal.sp

.param crystal=14 vdd=1.1 rm=125
.param spread=1.175 offset=0.1m ripple=2m ripple_f=30meg

.end
