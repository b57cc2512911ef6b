* Injector control sequence and delay

.include ../../benches/lib/inj_ctrl.cir

.param vdd=1.1
.param cmp_at_ofs=1 last_ph=0
.param start_code=5 mid_code=12 run_code=26 count=4 run_count=5
.param high={vdd*cmp_at_ofs}
.param low={vdd*(1 - cmp_at_ofs)}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Drive CMP to the value under test at the end of OFS, then with decisions.
* The pulse at 101.5 ns ends inside the blanking time, so PH must ignore it.
* The one at 111.5 ns rises inside the blanking time and outlasts it, so PH
* must toggle when the blanking ends. The one at 150 ns outlasts the blanking
* that its own toggle starts without falling, so PH must toggle only once.
Vcmp cmp 0 pwl(0 {low} 40n {low} 40.02n {high} 81n {high} 81.02n {low}
+ 100n {low} 100.02n {high} 101n {high} 101.02n {low} 101.5n {low} 101.52n {high}
+ 101.8n {high} 101.82n {low} 110n {low} 110.02n {high} 111n {high} 111.02n {low}
+ 111.5n {low} 111.52n {high} 113n {high} 113.02n {low} 130n {low} 130.02n {high}
+ 131n {high} 131.02n {low} 150n {low} 150.02n {high} 155n {high} 155.02n {low}
+ 195n {low} 195.02n {high})

Xcontrol cmp en ph ofs swap sel0 sel1 sel2 sel3 sel4 qen vdd vss inj_ctrl
+ start_code={start_code} mid_code={mid_code} run_code={run_code} count={count}
+ run_count={run_count} blank=2n
+ offset_time=80n inject_time=100n last_ph={last_ph}

.csparam supply_volts={vdd}

.control
set num_threads=1
tran 1p 200n

* Preset every result, because a failed measurement keeps the old value
let middle = supply_volts/2
let ofs_fall = -1
let en_rise = -1
let en_fall = -1
let qen_fall = -1
let cmp_edge = -1
let ph_edge = -1

* sequence
meas tran ofs_fall when v(ofs)=middle fall=1
meas tran en_rise when v(en)=middle rise=1
meas tran en_fall when v(en)=middle fall=1
meas tran qen_fall when v(qen)=middle fall=1
let ofs_fall_ns = ofs_fall*1e9
let en_rise_ns = en_rise*1e9
let en_fall_ns = en_fall*1e9
let qen_fall_ns = qen_fall*1e9

* delay, CMP edge to PH edge
meas tran cmp_edge when v(cmp)=middle cross=3
meas tran ph_edge when v(ph)=middle cross=1 td=99n
let delay_ps = (ph_edge - cmp_edge)*1e12

* delay from the PH edge at 110 ns to the one at the end of its blanking
let held_first = -1
let held_second = -1
meas tran held_first when v(ph)=middle cross=1 td=109n
meas tran held_second when v(ph)=middle cross=1 td=111n
let held_ns = (held_second - held_first)*1e9

* Sample each logic level as a bit, or -1 when the sample fails
foreach signal ofs en qen swap ph
  foreach sample 60 85 105 111 113 115 135 153 160 185 199
    let at_time = $sample*1e-9
    let level = -1
    meas tran level find v($signal) at=$&at_time
    let bit = -1
    if level ge 0
      let bit = floor(level/supply_volts + 0.5)
    end
    echo "bit_{$signal}_{$sample} = $&bit"
  end
end

* read the code before and after each step
foreach sample 125 140 160
  let at_time = $sample*1e-9
  let code = 0
  let weight = 1
  foreach index 0 1 2 3 4
    let level = -1
    meas tran level find v(sel{$index}) at=$&at_time
    if level lt 0
      let code = -1000
    end
    let code = code + weight*floor(level/supply_volts + 0.5)
    let weight = 2*weight
  end
  echo "code_{$sample} = $&code"
end

print ofs_fall_ns
print en_rise_ns
print en_fall_ns
print qen_fall_ns
print delay_ps
print held_ns
.endc

.end
