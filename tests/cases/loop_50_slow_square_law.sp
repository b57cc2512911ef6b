* Start-up loop at 50 MHz, slow end, with a square-law sense switch

* The replica holds a unit's resistance at a 10 mV drop only. A tracked unit
* at ss, 85 C, carries a current that falls under the linear one as its drop
* grows, as a square law that saturates at 0.46 V.

.include ../../benches/model/loop_ideal.sp

.param crystal=50 vdd=1.1 rm=125
.param spread=1.175 offset=0.1m switch_vsat=0.46

.end
