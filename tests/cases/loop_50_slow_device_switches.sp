* Start-up loop at 50 MHz, slow end, with device-like switches

* The sense switch follows the square law of loop_50_slow_square_law.sp, and
* the recycling switch is an n-channel device with its gate at VDD, 5.8 ohm
* at full drive and a threshold of 0.63 V with body effect, which conducts
* less as its lower end rises toward mid-rail.

.include ../../benches/model/loop_ideal.sp

.param crystal=50 vdd=1.1 rm=125
.param spread=1.175 offset=0.1m switch_vsat=0.46 recycle_vt=0.63 rrecycle=5.8

.end
