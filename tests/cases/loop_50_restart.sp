* Start-up loop at 50 MHz after a start that left XA at VDD and XB at VSS

* The previous start ended with PH high, and leakage has not yet removed the
* charge that it left on Cp. The control begins with PH low, so that the kick
* is the full swing from that charge to the opposite one.

.include ../../benches/model/loop_ideal.sp

.param crystal=50 vdd=1.1 rm=125
.param spread=1.175 offset=3m last_ph=1
.ic v(xa)=1.1 v(xb)=0 v(xcrystal.pada)=1.1 v(xcrystal.padb)=0

.end
