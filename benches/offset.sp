* comparator offset and first-stage headroom

* XA is the on-side node and KA its Kelvin VDD, with OFS and SWAP low
Vsupply vdd 0 {vdd}
Iibias vdd ibias 10u
Vph ph 0 {vdd}
Vofs ofs 0 0
Vswap swap 0 0
Vka ka 0 {vdd}
Vkb kb 0 {vdd}
Vxb xb 0 0
Vinput input 0 0
Bxa drive 0 V = v(ka) + v(input)
Rsense drive xa 1m

xdut xa xb ka kb ph ofs swap ibias cmp vdd 0 comparator
Ccmp cmp 0 2f

* Copies of the input pair and its tail at the comparator's own bias, set by
* VCVS from its nets, so they load nothing, and only net names must survive
* extraction. Keep them below XDUT, because each copy draws its own mismatch
* and copies placed above it change the comparator's samples.
Ecopy_plus copy_plus 0 xdut.plus 0 1
Ecopy_minus copy_minus 0 xdut.minus 0 1
Ecopy_d1 copy_d1 0 xdut.d1 0 1
Ecopy_d2 copy_d2 0 xdut.d2 0 1
Ecopy_tail1 copy_tail1 0 xdut.tail1 0 1
Ecopy_ibias copy_ibias 0 ibias 0 1
Xcopy_ina copy_d1 copy_plus copy_tail1 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=128 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W'
Xcopy_inb copy_d2 copy_minus copy_tail1 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=128 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W'
Xcopy_tail1 copy_tail1 copy_ibias 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=128 nf=32
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W'

.csparam supply={vdd}

.control
set num_threads=1
let half = supply/2

* Trip point of CMP relative to the Kelvin VDD, by bisection on operating
* points: 16 halvings of 200 mV end within 3.1 uV. It must be bracketed by
* the two ends, or no offset is printed. A DC sweep of the extracted
* comparator converges slowly in signoff's HSPICE mode (about 0.3 s a point),
* while an operating point of its own takes about 0.03 s. Every operating
* point starts a new plot, so the bounds are kept as shell variables.
set low = -100m
set high = 100m
alter vinput dc = $low
op
let side = v(cmp) gt supply/2
set low_side = "$&side"
alter vinput dc = $high
op
let side = v(cmp) gt supply/2
if side eq $low_side
  echo "offset: CMP stays on one side of half the supply from -100 mV to 100 mV"
  quit 1
end
repeat 16
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vinput dc = $middle
  op
  let side = v(cmp) gt supply/2
  if side eq $low_side
    set low = "$middle"
  else
    set high = "$middle"
  end
end
let trip = ($low + $high)/2
let offset_mv = 1000*trip
print offset_mv

* Operating point at the trip point. The headroom is the least VDS minus
* VDSAT over the input pair and its tail, the devices of the first stage that
* must stay in saturation, as read on their copies
alter vinput dc = $&trip
op
let margin_ina = abs(@m.xcopy_ina.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcopy_ina.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_inb = abs(@m.xcopy_inb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcopy_inb.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_tail = abs(@m.xcopy_tail1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcopy_tail1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let headroom = margin_ina
foreach margin margin_inb margin_tail
  if $margin lt headroom
    let headroom = $margin
  end
end
let headroom_mv = 1000*headroom
print headroom_mv

* Leak from the sensed node. XA is fed from its Kelvin VDD through the
* largest sense resistance of the loop, the 14.318 MHz start code (833 ohm)
* at the slow end of the tracked spread (x1.175), with XB at VSS. The figure
* is the largest drop across it over both PH states and both SWAP states.
alter vinput dc = 0
alter rsense = 979
set leak = 0
foreach ph_level $&supply 0
  foreach swap_level 0 $&supply
    alter vph dc = $ph_level
    alter vswap dc = $swap_level
    op
    let drop = abs(v(drive) - v(xa))
    if drop gt $leak
      set leak = "$&drop"
    end
  end
end
let leak_mv = 1000*$leak
print leak_mv
.endc
