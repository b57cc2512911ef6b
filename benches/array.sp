* switch_array_tc code conductances

* The source is forced at vdd and the drain held 10 mV below it. A DC sweep
* of the code turns on the units of each bit, and each conductance is the
* drain current over the drop from the Kelvin sense ks to the drain pin. The
* Kelvin pass switch is on and carries no current.

.param drop=0.01

* supplies
Vsource s 0 {vdd}
Vwell vnw 0 {vdd}
Vss vss 0 0
Vkelvin kg 0 0
Vdrain d 0 {vdd-drop}
Vcode code 0 0

* gate of each bit low when the bit of the code is set
Bb0 b0 0 V = {vdd}*(1 - (floor(v(code)/1 + 1e-6) - 2*floor(v(code)/2 + 1e-6)))
Bb1 b1 0 V = {vdd}*(1 - (floor(v(code)/2 + 1e-6) - 2*floor(v(code)/4 + 1e-6)))
Bb2 b2 0 V = {vdd}*(1 - (floor(v(code)/4 + 1e-6) - 2*floor(v(code)/8 + 1e-6)))
Bb3 b3 0 V = {vdd}*(1 - (floor(v(code)/8 + 1e-6) - 2*floor(v(code)/16 + 1e-6)))
Bb4 b4 0 V = {vdd}*(1 - (floor(v(code)/16 + 1e-6) - 2*floor(v(code)/32 + 1e-6)))

* device under test
xdut d s ks kg b0 b1 b2 b3 b4 vnw vss switch_array_tc

.control
dc Vcode 0 31 1
let conductance = i(Vdrain)/(v(ks) - v(d))
let unit = conductance[31]/31
let r1_ohm = 1/conductance[1]
let r31_ohm = 1/conductance[31]
let unit_err_pct = 100*(conductance[1]/unit - 1)

* largest ratio error over the single bits
let ratio_err_pct = 0
foreach code 1 2 4 8 16
  let error = 100*abs(conductance[$code]/($code*unit) - 1)
  if error > ratio_err_pct
    let ratio_err_pct = error
  end
end
print r1_ohm r31_ohm unit_err_pct ratio_err_pct
.endc
