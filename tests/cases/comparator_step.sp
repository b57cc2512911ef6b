* Comparator step delay
* the two-stage comparator of the behavioural loop model

* Copy the stage parameters and elements from benches/model/loop_ideal.sp
* exactly, because this deck stands in for that model's comparator 2.
.param offset=0
.param stage_gain=20 stage_swing=0.3 pole1=100meg pole2=200meg bandwidth=1 tchain=0.2n

* input steps: to +10 mV, back up to +100 mV, then the mirror to -10 mV
.param tstep=5n treturn=30n tmirror=55n tstop=80n tedge=1p
Vminus minus 0 0
Vplus plus 0 pwl(0 -100m {tstep} -100m {tstep + tedge} 10m {treturn} 10m
+ {treturn + tedge} 100m {tmirror} 100m {tmirror + tedge} -10m)

* stages, as in loop_ideal.sp
Bstage1 0 stage1 I = 0.5*stage_swing*tanh(stage_gain*(v(plus, minus) + offset)/(0.5*stage_swing))
Rstage1 stage1 0 1
Cstage1 stage1 0 {1/(8*atan(1)*pole1*bandwidth)}
Bstage2 0 stage2 I = 0.5*stage_swing*tanh(stage_gain*v(stage1)/(0.5*stage_swing))
Rstage2 stage2 0 1
Cstage2 stage2 0 {1/(8*atan(1)*pole2*bandwidth)}

.csparam step_time={tstep + tedge/2}
.csparam mirror_time={tmirror + tedge/2}
.csparam chain_delay={tchain}

.tran 1p {tstop} 0 5p

.control
set num_threads=1

* Time the zero crossing of stage 2 after each step, and add the inverter
* chain, at each bandwidth
foreach scale 1 2 4
  alterparam bandwidth=$scale
  reset
  run
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(stage2)=0 rise=1 td=$&step_time
  meas tran t_fall when v(stage2)=0 fall=1 td=$&mirror_time
  if t_rise lt 0 or t_fall lt 0
    echo "error: stage 2 did not cross zero at bandwidth x$scale"
  else
    let rise_ns = (t_rise - step_time + chain_delay)*1e9
    let fall_ns = (t_fall - mirror_time + chain_delay)*1e9
    echo rise_ns_bw$scale = $&rise_ns
    echo fall_ns_bw$scale = $&fall_ns
  end
end
.endc

.end
