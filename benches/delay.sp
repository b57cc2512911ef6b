* comparator delay on a step and on the loop's ramps

* Ramps near a decision in the loop (mV/ns): the kick at 14.318 MHz, and the
* first decision after 1 us at 14.318 MHz and at 50 MHz
.param slope_kick=0.081 slope14=0.594 slope50=9.13
.param span=10m span_kick=3m hold=20n edge=10p
.param trip=0

* stimulus timing
.param tk={5*hold}
.param rk={2*span_kick/(slope_kick*1e6)}
.param t14={tk + 2*rk + 2*hold}
.param r14={2*span/(slope14*1e6)}
.param t50={t14 + 2*r14 + 2*hold}
.param r50={2*span/(slope50*1e6)}
.param tend={t50 + 2*r50 + 2*hold}

* XA is the on-side node and KA its Kelvin VDD, with OFS and SWAP low
Vsupply vdd 0 {vdd}
Iibias vdd ibias 10u
Vph ph 0 {vdd}
Vofs ofs 0 0
Vswap swap 0 0
Vka ka 0 {vdd}
Vkb kb 0 {vdd}
Vxb xb 0 0

* Input relative to the trip point: a step from 100 mV below to 10 mV above,
* one from 100 mV above to 10 mV below, then each ramp up and down through
* it between -span and +span, or 3 mV for the slow kick ramp
Vstimulus stimulus 0 pwl(0 -100m {hold} -100m {hold + edge} 10m {2*hold} 10m
+ {2*hold + edge} 100m {3*hold} 100m {3*hold + edge} -10m {4*hold} -10m {4*hold + edge} {-span_kick}
+ {tk} {-span_kick} {tk + rk} {span_kick} {tk + rk + hold} {span_kick} {tk + 2*rk + hold} {-span_kick}
+ {t14} {-span} {t14 + r14} {span} {t14 + r14 + hold} {span} {t14 + 2*r14 + hold} {-span}
+ {t50} {-span} {t50 + r50} {span} {t50 + r50 + hold} {span} {t50 + 2*r50 + hold} {-span}
+ {tend} {-span})
Bxa xa 0 V = v(ka) + trip + v(stimulus)

xdut xa xb ka kb ph ofs swap ibias cmp vdd 0 comparator

* CMP drives the control's input, a logic gate of about 2 fF
Ccmp cmp 0 2f

.csparam supply={vdd}
.csparam hold_time={hold}
.csparam edge_time={edge}
.csparam kick_start={tk}
.csparam kick_ramp={rk}
.csparam start14={t14}
.csparam ramp14={r14}
.csparam start50={t50}
.csparam ramp50={r50}
.csparam stop_time={tend}

.control
set num_threads=1
let half = supply/2

* supply current with both inputs at VDD, IBIAS included
alter vstimulus dc = 0
op
let supply_ua = -1e6*i(vsupply)
print supply_ua

* Find the trip point by bisection on operating points: 16 halvings of
* 60 mV end within 0.92 uV. The offset bench gives the reason, and the
* bounds are kept as shell variables because every operating point starts a
* new plot.
set low = -30m
set high = 30m
alter vstimulus dc = $low
op
let side = v(cmp) gt supply/2
set low_side = "$&side"
alter vstimulus dc = $high
op
let side = v(cmp) gt supply/2
if side eq $low_side
  echo "delay: CMP stays on one side of half the supply from -30 mV to 30 mV"
  quit 1
end
repeat 16
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vstimulus dc = $middle
  op
  let side = v(cmp) gt supply/2
  if side eq $low_side
    set low = "$middle"
  else
    set high = "$middle"
  end
end
let trip_found = ($low + $high)/2
print trip_found
set trip_value = "$&trip_found"

* the back end's own trip: its input, h1 - h2, at the trip point
alter vstimulus dc = $trip_value
op
let back_trip = v(xdut.h1) - v(xdut.h2)
set back_trip_value = "$&back_trip"
alterparam trip = $trip_value
reset

* steps and ramps
tran 10p $&stop_time 0 20p

* step delays from the input's 50 % to CMP 50 %, worst edge
let rise_input = hold_time + edge_time/2
let fall_input = 3*hold_time + edge_time/2
meas tran step_rise when v(cmp)=half rise=1 td=$&hold_time
meas tran step_fall when v(cmp)=half fall=1 td=$&fall_input
let delay_ns = 1e9*(step_rise - rise_input)
if step_fall - fall_input gt step_rise - rise_input
  let delay_ns = 1e9*(step_fall - fall_input)
end
print delay_ns

* ramp delays from the crossing of the trip point to CMP 50 %, worst of the
* rising and the falling crossing
let rise_cross = kick_start + kick_ramp/2
let fall_cross = kick_start + 1.5*kick_ramp + hold_time
meas tran kick_rise when v(cmp)=half rise=1 td=$&kick_start
meas tran kick_fall when v(cmp)=half fall=1 td=$&rise_cross
let delay_kick_ns = 1e9*(kick_rise - rise_cross)
if kick_fall - fall_cross gt kick_rise - rise_cross
  let delay_kick_ns = 1e9*(kick_fall - fall_cross)
end
print delay_kick_ns

* the back end's own delay on the kick: from its input passing its trip value
* to CMP 50 %, worst edge
let back_input = v(xdut.h1) - v(xdut.h2)
meas tran back_rise when back_input=$back_trip_value cross=1 td=$&kick_start
meas tran back_fall when back_input=$back_trip_value cross=1 td=$&kick_rise
let delay_back_kick_ns = 1e9*(kick_rise - back_rise)
if kick_fall - back_fall gt kick_rise - back_rise
  let delay_back_kick_ns = 1e9*(kick_fall - back_fall)
end
print delay_back_kick_ns

let rise_cross = start14 + ramp14/2
let fall_cross = start14 + 1.5*ramp14 + hold_time
meas tran rise14 when v(cmp)=half rise=1 td=$&start14
meas tran fall14 when v(cmp)=half fall=1 td=$&rise_cross
let delay_ramp14_ns = 1e9*(rise14 - rise_cross)
if fall14 - fall_cross gt rise14 - rise_cross
  let delay_ramp14_ns = 1e9*(fall14 - fall_cross)
end
print delay_ramp14_ns

let rise_cross = start50 + ramp50/2
let fall_cross = start50 + 1.5*ramp50 + hold_time
meas tran rise50 when v(cmp)=half rise=1 td=$&start50
meas tran fall50 when v(cmp)=half fall=1 td=$&rise_cross
let delay_ramp50_ns = 1e9*(rise50 - rise_cross)
if fall50 - fall_cross gt rise50 - rise_cross
  let delay_ramp50_ns = 1e9*(fall50 - fall_cross)
end
print delay_ramp50_ns
.endc
