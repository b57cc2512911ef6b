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

.csparam supply={vdd}

.control
set num_threads=1
let half = supply/2

* Trip point of CMP relative to the Kelvin VDD: a coarse sweep, then two
* finer ones around the last crossing, which end in 5 uV steps
dc vinput -100m 100m 5m
meas dc coarse when v(cmp)=half cross=1
let low = coarse - 5m
let high = coarse + 5m
dc vinput $&low $&high 0.2m
meas dc medium when v(cmp)=half cross=1
let low = medium - 0.25m
let high = medium + 0.25m
dc vinput $&low $&high 5u
meas dc trip when v(cmp)=half cross=1
let offset_mv = 1000*trip
print offset_mv

* Operating point at the trip point. The headroom is the least VDS minus
* VDSAT over the input pair and its tail, the devices of the first stage that
* must stay in saturation (its loads are p-channel devices in triode by design)
alter vinput dc = $&trip
op
let margin_ina = abs(@m.xdut.xmina.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmina.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_inb = abs(@m.xdut.xminb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xminb.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_tail = abs(@m.xdut.xmtail1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmtail1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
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
