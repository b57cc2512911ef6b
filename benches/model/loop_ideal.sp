* Behavioural start-up loop

.include ../lib/crystals.lib
.include ../lib/inj_ctrl.cir

* supply, and the crystal by its frequency in MHz (50 or 14)
.param vdd=1.1
.param crystal=50
.param rm=125

* control, with the codes, counts and blanking of each crystal
.param start_code={crystal == 14 ? 3 : 12}
.param mid_code={crystal == 14 ? 22 : 31}
.param run_code={crystal == 14 ? 22 : 31}
.param count={crystal == 14 ? 24 : 40}
.param run_count={crystal == 14 ? 24 : 40}
.param blank={crystal == 14 ? 12.5n : 2.5n}
.param offset_time=80n inject_time=3.4u settle=2n last_ph=0

* bridge
.param unit_r=2500 spread=1 rground=10 gleak=1n
.param tnonoverlap=0.1n tdrv=0.2n trecycle=0.4n rrecycle=10
.param cdecouple=100p cpin=0.5p csubstrate=10p tedge=20p

* Device-like switches and supply ripple. With switch_vsat above 0 the sense
* switch follows a square law that saturates at that drop. With recycle_vt
* above 0 the recycling switch is an n-channel device with its gate at VDD,
* rrecycle at full drive. ripple is the amplitude of a sine on the supply.
.param switch_vsat=0 recycle_vt=0 ripple=0 ripple_f=30meg

* quench at the rise of EN, an ideal pull-up that stops below VDD
.param quench_residual=0.6 rquench=50 tquench=1n

* Comparator 1 has a fixed delay, and with tlead above 0 a time lead at its
* input (a ramp's decision comes tcomp - tlead after its crossing).
* Comparator 2 is two limiting stages with
* single poles and an inverter chain, with its bandwidth scaled by bandwidth.
* Comparator 3 is the transistor comparator, biased by ibias.
.param comparator_type=1 ibias=10u
.param offset=0 lead=0 tcomp=0.5n kick_extra=0 sharpness=20u
.param tlead=0 lead_ratio=3 lead_limit=5m
.param stage_gain=20 stage_swing=0.3 pole1=100meg pole2=200meg bandwidth=1 tchain=0.2n

* crystal constants for the figures
.param motional_l={crystal == 14 ? 9.076m : 1.18m}
.param series_f={crystal == 14 ? 14.318e6 : 50e6}

* time steps
.param tstop={offset_time + settle + inject_time + 20n}
.param tmax={0.001/series_f}

* supply
Vsupply vdd_source 0 dc {vdd} sin({vdd} {ripple} {ripple_f})
Xsupply vdd_source 0 vdd vss supply

* Damp the decoupling with a series resistance of sqrt(L/C) of the supply
* network, because an undamped one rings across the sense switch.
Cdecouple vdd decouple {cdecouple}
Rdecouple decouple vss {sqrt(4n/cdecouple)}

* Tie the block ground to the board through the substrate, because nodes that
* reach ground only through inductors make the trapezoidal rule ring.
Csubstrate vss 0 {csubstrate}

* Pick the crystal with .if, because a subcircuit name cannot be a parameter
.if (crystal == 14)
Xcrystal xa xb 0 crystal14 rm={rm}
.else
Xcrystal xa xb 0 crystal50 rm={rm}
.endif

* control
Xcontrol cmp en ph ofs swap sel0 sel1 sel2 sel3 sel4 qen vdd vss inj_ctrl
+ start_code={start_code} mid_code={mid_code} run_code={run_code} count={count}
+ run_count={run_count} blank={blank} offset_time={offset_time}
+ inject_time={inject_time} settle={settle} last_ph={last_ph}

* normalize the control pins
Ben_norm en_norm 0 V = v(en, vss)/v(vdd, vss)
Bph_norm ph_norm 0 V = v(ph, vss)/v(vdd, vss)
Bofs_norm ofs_norm 0 V = v(ofs, vss)/v(vdd, vss)
Bswap_norm swap_norm 0 V = v(swap, vss)/v(vdd, vss)
Bsel0_norm sel0_norm 0 V = v(sel0, vss)/v(vdd, vss)
Bsel1_norm sel1_norm 0 V = v(sel1, vss)/v(vdd, vss)
Bsel2_norm sel2_norm 0 V = v(sel2, vss)/v(vdd, vss)
Bsel3_norm sel3_norm 0 V = v(sel3, vss)/v(vdd, vss)
Bsel4_norm sel4_norm 0 V = v(sel4, vss)/v(vdd, vss)

* Delay through the drivers in XSPICE bridges, because a transmission line
* rings after a sharp edge. The late copy of PH turns a switch on and the
* early copy turns it off, so each half-bridge breaks before it makes. With
* recycling the break is longer by trecycle, and XA is shorted to XB in its
* middle.
.model driver_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay={tdrv} fall_delay={tdrv})
.model driver_late adc_bridge(in_low=0.5 in_high=0.5
+ rise_delay={tdrv + tnonoverlap + trecycle} fall_delay={tdrv + tnonoverlap + trecycle})
.model driver_short_on adc_bridge(in_low=0.5 in_high=0.5
+ rise_delay={tdrv + tnonoverlap/2} fall_delay={tdrv + tnonoverlap/2})
.model driver_short_off adc_bridge(in_low=0.5 in_high=0.5
+ rise_delay={tdrv + tnonoverlap/2 + trecycle} fall_delay={tdrv + tnonoverlap/2 + trecycle})
.model quench_end adc_bridge(in_low=0.5 in_high=0.5 rise_delay={tdrv + tquench} fall_delay={tdrv})
.model driver_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=2f
+ t_rise={tedge} t_fall={tedge})
Adrivers [en_norm ph_norm ofs_norm swap_norm sel0_norm sel1_norm sel2_norm sel3_norm sel4_norm]
+ [en_d ph_d ofs_d swap_d sel0_d sel1_d sel2_d sel3_d sel4_d] driver_in
Adriver_late [ph_norm] [ph_late_d] driver_late
Adriver_short_on [ph_norm] [ph_short_on_d] driver_short_on
Adriver_short_off [ph_norm] [ph_short_off_d] driver_short_off
Aquench_end [en_norm] [en_quench_d] quench_end
Adriver_out [en_d ph_d ph_late_d ofs_d swap_d sel0_d sel1_d sel2_d sel3_d sel4_d
+ ph_short_on_d ph_short_off_d en_quench_d]
+ [en_drv ph_early ph_late ofs_drv swap_drv sel0_drv sel1_drv sel2_drv sel3_drv sel4_drv
+ ph_short_on ph_short_off en_quench] driver_out

* sense code
Bcode code 0 V = v(sel0_drv) + 2*v(sel1_drv) + 4*v(sel2_drv) + 8*v(sel3_drv) + 16*v(sel4_drv)

* switch and pin capacitance at the block pins
Cpin_a xa vss {cpin}
Cpin_b xb vss {cpin}

* sense switches
.func drop(x) {switch_vsat > 0 ? (abs(x) < switch_vsat ? x*(1 - abs(x)/(2*switch_vsat)) : sgn(x)*switch_vsat/2) : x}
Bhigh_a vdd xa I = drop(v(vdd, xa))*v(en_drv)*v(ph_early)*v(ph_late)*v(code)/(unit_r*spread) + v(vdd, xa)*gleak
Bhigh_b vdd xb I = drop(v(vdd, xb))*v(en_drv)*(1 - v(ph_early))*(1 - v(ph_late))*v(code)/(unit_r*spread)
+ + v(vdd, xb)*gleak

* ground switches
Blow_a xa vss I = v(xa, vss)*(v(en_drv)*(1 - v(ph_early))*(1 - v(ph_late))/rground + gleak)
Blow_b xb vss I = v(xb, vss)*(v(en_drv)*v(ph_early)*v(ph_late)/rground + gleak)

* recycling switch
Brecycle xa xb I = v(xa, xb)*v(en_drv)*abs(v(ph_short_on) - v(ph_short_off))
+ *(recycle_vt > 0 ? max(v(vdd) - min(v(xa), v(xb)) - recycle_vt, 0)/((v(vdd) - recycle_vt)*rrecycle) : 1/rrecycle)

* Quench the on-side node at the rise of EN. It only pulls up, and stops at
* quench_residual below VDD.
Bquench_a vdd xa I = v(en_drv)*(1 - v(en_quench))*v(ph_late)
+ *max(v(vdd) - quench_residual - v(xa), 0)/rquench
Bquench_b vdd xb I = v(en_drv)*(1 - v(en_quench))*(1 - v(ph_late))
+ *max(v(vdd) - quench_residual - v(xb), 0)/rquench

* Input matrix. The reference is the Kelvin VDD less the designed-in lead,
* and both inputs go to VDD during OFS.
Bon_side on_side 0 V = v(ph_early)*v(xa) + (1 - v(ph_early))*v(xb)
Bsensed sensed 0 V = v(ofs_drv)*v(vdd) + (1 - v(ofs_drv))*v(on_side)
Breference reference 0 V = v(vdd) - (1 - v(ofs_drv))*lead
Bplus plus 0 V = (1 - v(swap_drv))*v(sensed) + v(swap_drv)*v(reference)
Bminus minus 0 V = v(swap_drv)*v(sensed) + (1 - v(swap_drv))*v(reference)

* voltage across the sense switch that is on, for the ramp figures
Bacross across 0 V = v(on_side) - v(vdd)

.if (comparator_type == 3)
* Control pins of the transistor comparator, which the including deck
* places, because ngspice looks up a subcircuit even in a branch of .if that
* is not taken. Its offset is a threshold shift of its + input device, set in
* the control section.
Bph_level ph_level vss V = v(ph_early)*v(vdd, vss)
Bofs_level ofs_level vss V = v(ofs_drv)*v(vdd, vss)
Bswap_level swap_level vss V = v(swap_drv)*v(vdd, vss)
.else
.if (comparator_type == 2)
* Two limiting stages, each a tanh of the stage's gain and swing into one pole
Bstage1 0 stage1 I = 0.5*stage_swing*tanh(stage_gain*(v(plus, minus) + offset)/(0.5*stage_swing))
Rstage1 stage1 0 1
Cstage1 stage1 0 {1/(8*atan(1)*pole1*bandwidth)}
Bstage2 0 stage2 I = 0.5*stage_swing*tanh(stage_gain*v(stage1)/(0.5*stage_swing))
Rstage2 stage2 0 1
Cstage2 stage2 0 {1/(8*atan(1)*pole2*bandwidth)}
Bcompare 0 compare I = 0.5 + 0.5*tanh(v(stage2)/sharpness)
.model comparator_delay adc_bridge(in_low=0.5 in_high=0.5 rise_delay={tchain} fall_delay={tchain})
.else
.if (tlead > 0)
* A time lead at the fixed-delay comparator's input: the input, limited to
* lead_limit as the stages ahead of a lead limit it, through a zero and a
* pole lead_ratio apart, so that a ramp is advanced by tlead and a step is
* amplified lead_ratio times and then decays
Blead_in lead_in 0 V = lead_limit*tanh((v(plus, minus) + offset)/lead_limit)
Rlead_series lead_in lead_out {lead_ratio - 1}
Clead_series lead_in lead_out {tlead/((lead_ratio - 1)*(1 - 1/lead_ratio))}
Rlead_shunt lead_out 0 1
Bcompare 0 compare I = 0.5 + 0.5*tanh(lead_ratio*v(lead_out)/sharpness)
.else
Bcompare 0 compare I = 0.5 + 0.5*tanh((v(plus, minus) + offset)/sharpness)
.endif
.model comparator_delay adc_bridge(in_low=0.5 in_high=0.5 rise_delay={tcomp} fall_delay={tcomp})
.endif

* Give the comparator output a 5 ps lag, so that the time step shrinks at
* its edges and the delay bridge sees each crossing on time.
Rcompare compare 0 1
Ccompare compare 0 5p

* Delay the first decision by kick_extra more than the others. The kick ends
* at the first fall of PH, so this holds for starts with last_ph at 0.
.model kick_delay adc_bridge(in_low=0.5 in_high=0.5
+ rise_delay={(comparator_type == 2 ? tchain : tcomp) + kick_extra}
+ fall_delay={(comparator_type == 2 ? tchain : tcomp) + kick_extra})
.model kick_latch d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model kick_gate d_and(rise_delay=1p fall_delay=1p)
.model kick_or d_or(rise_delay=1p fall_delay=1p)
.model kick_inv d_inverter(rise_delay=1p fall_delay=1p)
.model kick_one d_pullup

* comparator delay
Acompare [compare] [compare_normal] comparator_delay
Acompare_kick [compare] [compare_kick] kick_delay
Akick_ph_fall ph_d ph_fall kick_inv
Akick_one kick_high kick_one
Akick_done kick_high ph_fall NULL NULL kick_done kick_pending kick_latch
Akick_normal [compare_normal kick_done] compare_after kick_gate
Akick_first [compare_kick kick_pending] compare_first kick_gate
Akick_select [compare_after compare_first] compare_d kick_or
Acompare_out [compare_d] [compare_late] driver_out
Bcmp cmp 0 V = v(vss) + v(compare_late)*v(vdd, vss)

.endif

* Load the quench enable, which this model does not use
Rqen qen vss 1meg

.csparam supply_volts={vdd}
.csparam motional_inductance={motional_l}
.csparam series_frequency={series_f}
.csparam injection_time={inject_time}
.csparam stop_time={tstop}
.csparam threshold={-(lead + abs(offset))}
.csparam blank_time={blank}
.csparam comparator_kind={comparator_type}
.csparam offset_volts={offset}

* Merge breakpoints closer than 0.1 ps, because bridge events that nearly
* coincide with a ramp end stop the transient with a tiny time step. Hold
* the step under a thousandth of the period, because a bridge that reads a
* node another bridge drives can miss its ramp and see the edge a whole step
* late, which moves a single PH period by as much.
.options minbreak=0.1p reltol=1e-3
.tran 10p {tstop} 0 {tmax}

.control
set num_threads=1

* The case deck of the transistor comparator shifts its + input device by
* the offset, in a control block of its own that runs ahead of this one, so
* that the offset also holds during OFS and follows SWAP. A deck that did
* not, or a device that could not be shifted, voids the run, because ngspice
* would only print an error and go on without the offset.
if comparator_kind = 3
  if $?offset_applied = 0
    set offset_failed
  end
end
run

* Check that the transient reached its end, with the offset in place
let valid = 1
if $?offset_failed
  echo "error: the offset could not be set on the comparator's + input device"
  let valid = 0
end
let last = length(time) - 1
if time[last] lt stop_time*0.999
  echo "error: the transient ended early"
  let valid = 0
end

let middle = supply_volts/2
let period_ref = 1/series_frequency

* Preset every result, because a failed measurement keeps the old value
let t_en_rise = -1
let t_en_fall = -1
let current_max = -1
let current_min = 1
let charge = 1

* find the injection window
meas tran t_en_rise when v(en)=middle rise=1
meas tran t_en_fall when v(en)=middle fall=1
if t_en_rise lt 0 or t_en_fall lt 0
  echo "error: EN did not rise and fall"
  let valid = 0
  let t_en_fall = t_en_rise + injection_time
end

* growth over the last cycle
let window_start = t_en_fall - period_ref
meas tran current_max max i(v.xcrystal.vmotional) from=$&window_start to=$&t_en_fall
meas tran current_min min i(v.xcrystal.vmotional) from=$&window_start to=$&t_en_fall
let peak = current_max
if -current_min gt peak
  let peak = -current_min
end
let reference = (4*supply_volts/pi)*injection_time/(2*motional_inductance)
let growth_pct = 100*peak/reference
if current_max lt 0 or current_min gt 0
  echo "error: no motional current in the last cycle"
  let valid = 0
end

* energy over the injection window
meas tran charge integ i(vsupply) from=$&t_en_rise to=$&t_en_fall
let energy_nj = -1e9*supply_volts*charge
if charge gt 0
  echo "error: no charge drawn from the supply"
  let valid = 0
end

* Time each PH period from its rising and from its falling edges
let period_start = t_en_rise + 1u
let period_err_pct = 0
let periods = 0
foreach edge rise fall
  let previous = -1
  meas tran previous when v(ph)=middle $edge=1 td=$&period_start
  let number = 2
  let ended = previous lt 0
  while ended = 0
    let next = -1
    meas tran next when v(ph)=middle $edge=$&number td=$&period_start
    if next lt 0 or next gt t_en_fall
      let ended = 1
    else
      let error = 100*abs((next - previous)/period_ref - 1)
      if error gt period_err_pct
        let period_err_pct = error
      end
      let periods = periods + 1
      let previous = next
      let number = number + 1
    end
  end
end
if periods lt 4
  echo "error: fewer than four PH periods after the first microsecond"
  let valid = 0
end

* Slope across the sense switch where it crosses the threshold after the
* blanking, at the kick and at the first PH edge after 1 us. The crossings
* inside the blanking are those of the recycling swing, not of a decision.
let ramp_start = t_en_rise + blank_time
let late_start = t_en_rise + 1u
let t_late_edge = -1
let t_kick = -1
let t_late = -1
meas tran t_late_edge when v(ph)=middle cross=1 td=$&late_start
let ramp_late = t_late_edge + blank_time
meas tran t_kick when v(across)=threshold rise=1 td=$&ramp_start
meas tran t_late when v(across)=threshold rise=1 td=$&ramp_late
let ramp_kick = 0
let ramp_late_slope = 0
if t_kick gt 0 and t_late_edge gt 0 and t_late gt 0
  let slope = deriv(v(across))
  meas tran ramp_kick find slope at=$&t_kick
  meas tran ramp_late_slope find slope at=$&t_late
else
  echo "error: no threshold crossing for the ramp figures"
  let valid = 0
end
let ramp_kick_mv_ns = ramp_kick*1e-6
let ramp_1us_mv_ns = ramp_late_slope*1e-6
let kick_crossing_ns = (t_kick - t_en_rise)*1e9

* report
if valid
  print growth_pct
  print period_err_pct
  print energy_nj
  print periods
  print ramp_kick_mv_ns
  print ramp_1us_mv_ns
  print kick_crossing_ns
else
  echo "error: figures withheld"
end
.endc

.end
