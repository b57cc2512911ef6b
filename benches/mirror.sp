* mirror_tc output current error

* The input current flows into din, and dout is held at the voltage of din,
* so that both drains sit at the same voltage. error_pct is the output
* current's error against the input current.

.param input_current=10u

* supplies and input
Vdd vdd 0 {vdd}
Vs s 0 0
Vss vss 0 0
Iin vdd nin {input_current}
Vinput nin din 0

* device under test
xdut din dout s vss mirror_tc

* output held at the diode voltage
Ecopy dcopy 0 din 0 1
Vsense dcopy dout 0

.control
op
let error_pct = 100*(i(Vsense)/i(Vinput) - 1)
print error_pct
.endc
