* Time lead of the fixed-delay comparator's input
* the lead network of the behavioural loop model, on a slow ramp

* Copy the lead parameters and elements from benches/model/loop_ideal.sp
* exactly, because this deck stands in for that model's lead.
.param offset=0
.param tlead=0 lead_ratio=3 lead_limit=5m

* a ramp of 0.1 mV/ns from -1 mV to +1 mV, inside the limiter's linear range
.param tstart=50n tramp=20n tstop=120n
Vminus minus 0 0
Vplus plus 0 pwl(0 -1m {tstart} -1m {tstart + tramp} 1m {tstop} 1m)

Blead_in lead_in 0 V = lead_limit*tanh((v(plus, minus) + offset)/lead_limit)
Rlead_series lead_in lead_out {lead_ratio - 1}
Clead_series lead_in lead_out {tlead/((lead_ratio - 1)*(1 - 1/lead_ratio))}
Rlead_shunt lead_out 0 1
Blead_seen lead_seen 0 V = lead_ratio*v(lead_out)

.csparam ramp_start={tstart}
.tran 1p {tstop} 0 5p

.control
set num_threads=1

* Time the crossing of zero by the input and by the lead's output, at each
* lead, and print the advance in ns
foreach advance 1n 2n
  alterparam tlead=$advance
  reset
  run
  meas tran t_input when v(plus)=0 rise=1 td=$&ramp_start
  meas tran t_lead when v(lead_seen)=0 rise=1 td=10n
  let advance_ns = (t_input - t_lead)*1e9
  echo advance_$advance = $&advance_ns
end
.endc

.end
