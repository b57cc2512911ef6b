* Injector control

* CMP is high when the comparator's + input is above its - input. The + input
* is the on-side node and the - input the Kelvin VDD while SWAP is low, and
* the two are exchanged while SWAP is high. SWAP latches NOT CMP at the end of
* OFS, so the decision threshold always lies below VDD, and the detection edge
* is the rising edge of CMP XOR SWAP.

* SEL holds the start code for the first count PH edges, the middle code until
* run_count edges and the run code after that. With the middle code equal to
* the run code, or run_count equal to count, SEL steps once, as it does by
* default. The defaults are the 50 MHz codes, counts and blanking that the
* behavioural loop confirmed.
.subckt inj_ctrl cmp en ph ofs swap sel0 sel1 sel2 sel3 sel4 qen vdd vss
+ start_code=12 run_code=31 mid_code={run_code} count=40 run_count={count} blank=2.5n
+ offset_time=80n inject_time=3.4u settle=2n last_ph=0

* delay budget, CMP edge to PH edge
.param control_budget=0.2n
.param t_adc=20p
.param t_xor=40p
.param t_ff=80p
.param t_dac=20p

* The flip-flops add the rise or fall delay to the clock delay, so t_ff is
* split between the two.
.param t_ff_edge=20p

* logic off the decision path
.param t_and=40p
.param t_inv=20p
.param t_or=40p
.param c_in=2f

* code bits
.param start_bit0={start_code - 2*floor(start_code/2)}
.param start_bit1={floor(start_code/2) - 2*floor(start_code/4)}
.param start_bit2={floor(start_code/4) - 2*floor(start_code/8)}
.param start_bit3={floor(start_code/8) - 2*floor(start_code/16)}
.param start_bit4={floor(start_code/16) - 2*floor(start_code/32)}
.param run_bit0={run_code - 2*floor(run_code/2)}
.param run_bit1={floor(run_code/2) - 2*floor(run_code/4)}
.param run_bit2={floor(run_code/4) - 2*floor(run_code/8)}
.param run_bit3={floor(run_code/8) - 2*floor(run_code/16)}
.param run_bit4={floor(run_code/16) - 2*floor(run_code/32)}
.param mid_bit0={mid_code - 2*floor(mid_code/2)}
.param mid_bit1={floor(mid_code/2) - 2*floor(mid_code/4)}
.param mid_bit2={floor(mid_code/4) - 2*floor(mid_code/8)}
.param mid_bit3={floor(mid_code/8) - 2*floor(mid_code/16)}
.param mid_bit4={floor(mid_code/16) - 2*floor(mid_code/32)}

* models
.model ctrl_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay={t_adc} fall_delay={t_adc})
.model ctrl_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load={c_in}
+ t_rise={t_dac} t_fall={t_dac})
.model ctrl_inv d_inverter(rise_delay={t_inv} fall_delay={t_inv} input_load={c_in})
.model ctrl_xor d_xor(rise_delay={t_xor} fall_delay={t_xor} input_load={c_in})
.model ctrl_and d_and(rise_delay={t_and} fall_delay={t_and} input_load={c_in})
.model ctrl_or d_or(rise_delay={t_or} fall_delay={t_or} input_load={c_in})
.model ctrl_blank d_buffer(rise_delay={blank} fall_delay={blank} input_load={c_in})
.model ctrl_latch d_dff(clk_delay={t_ff - t_ff_edge} set_delay={t_ff - t_ff_edge}
+ reset_delay={t_ff - t_ff_edge} ic=0
+ rise_delay={t_ff_edge} fall_delay={t_ff_edge} data_load={c_in} clk_load={c_in}
+ set_load={c_in} reset_load={c_in})
* A bench simulates one start, so last_ph stands for the PH that the previous
* start left behind, and PH begins as its inverse.
.model ctrl_toggle d_tff(clk_delay={t_ff - t_ff_edge} set_delay={t_ff - t_ff_edge}
+ reset_delay={t_ff - t_ff_edge} ic={1 - last_ph}
+ rise_delay={t_ff_edge} fall_delay={t_ff_edge} t_load={c_in} clk_load={c_in}
+ set_load={c_in} reset_load={c_in})
.model ctrl_settle d_buffer(rise_delay=0.2n fall_delay=0.2n input_load={c_in})
.model ctrl_count d_fdiv(div_factor=1000000 high_cycles={count} i_count=1
+ rise_delay={t_ff} fall_delay={t_ff} freq_in_load={c_in})
.model ctrl_run_count d_fdiv(div_factor=1000000 high_cycles={max(run_count, count)} i_count=1
+ rise_delay={t_ff} fall_delay={t_ff} freq_in_load={c_in})
.model ctrl_high d_pullup(load={c_in})
.model ctrl_edge d_buffer(rise_delay=100p fall_delay=100p input_load={c_in})
.model ctrl_seen d_srlatch(sr_delay={t_ff - t_ff_edge} enable_delay={t_ff - t_ff_edge}
+ set_delay={t_ff - t_ff_edge} reset_delay={t_ff - t_ff_edge} ic=0
+ rise_delay={t_ff_edge} fall_delay={t_ff_edge} sr_load={c_in} enable_load={c_in}
+ set_load={c_in} reset_load={c_in})

* Time OFS and EN from sources, because there is no on-chip timer yet
Vofs_timer ofs_timer 0 pwl(0 1 {offset_time} 1 {offset_time + 10p} 0)
Ven_timer en_timer 0 pwl(0 0 {offset_time + settle} 0 {offset_time + settle + 10p} 1
+ {offset_time + settle + inject_time} 1 {offset_time + settle + inject_time + 10p} 0)

* hold the code bits
Vstart0 start0 0 {start_bit0}
Vstart1 start1 0 {start_bit1}
Vstart2 start2 0 {start_bit2}
Vstart3 start3 0 {start_bit3}
Vstart4 start4 0 {start_bit4}
Vrun0 run0 0 {run_bit0}
Vrun1 run1 0 {run_bit1}
Vrun2 run2 0 {run_bit2}
Vrun3 run3 0 {run_bit3}
Vrun4 run4 0 {run_bit4}
Vmid0 mid0 0 {mid_bit0}
Vmid1 mid1 0 {mid_bit1}
Vmid2 mid2 0 {mid_bit2}
Vmid3 mid3 0 {mid_bit3}
Vmid4 mid4 0 {mid_bit4}

* Sense CMP against the middle of the rails
Bcmp cmp_level 0 V = v(cmp) - 0.5*v(vdd) - 0.5*v(vss) + 0.5

* bridge inputs
Atimer [ofs_timer en_timer] [ofs_d en_d] ctrl_adc
Acodes [start0 start1 start2 start3 start4 run0 run1 run2 run3 run4 mid0 mid1 mid2 mid3 mid4]
+ [start0_d start1_d start2_d start3_d start4_d run0_d run1_d run2_d run3_d run4_d
+ mid0_d mid1_d mid2_d mid3_d mid4_d] ctrl_adc
Acmp [cmp_level] [cmp_d] ctrl_adc

* latch the offset sign
Aofs_inv ofs_d ofs_n ctrl_inv
Acmp_inv cmp_d cmp_n ctrl_inv
Aswap cmp_n ofs_n NULL NULL swap_d NULL ctrl_latch

* detect
Adetect [cmp_d swap_d] detect_d ctrl_xor

* Arm after the blanking that follows each PH edge and the rise of EN, and
* only once the detection has been seen low after the edge, so that a
* comparator still recovering from the flip cannot toggle PH a second time
Aph_late ph_d ph_late ctrl_blank
Aen_late en_d en_late ctrl_blank
Ablanking [ph_d ph_late] blanking ctrl_xor
Asteady blanking steady ctrl_inv
Aph_edge_late ph_d ph_edge_late ctrl_edge
Aph_edge [ph_d ph_edge_late] ph_edge ctrl_xor
Adetect_low detect_d detect_low ctrl_inv
Aseen_reset [ph_edge detect_d] seen_reset ctrl_and
Aseen detect_low seen_reset high NULL NULL seen_low NULL ctrl_seen
Aarm [steady en_d en_late seen_low] armed ctrl_and

* Toggle PH when EN falls, so that the next start drives the crystal opposite
* to where this one left it and any charge left on Cp adds to the kick. PH is
* captured at the fall first, because setting or resetting it from its own
* output would oscillate for as long as the pulse lasts.
Aen_n en_d en_n ctrl_inv
Aen_n_late en_n en_n_late ctrl_settle
Aen_fall [en_n_late en_late] en_fall_pulse ctrl_and
Aph_capture ph_d en_n NULL NULL ph_at_fall ph_at_fall_n ctrl_latch
Aph_set [en_fall_pulse ph_at_fall_n] ph_set ctrl_and
Aph_reset [en_fall_pulse ph_at_fall] ph_reset ctrl_and

* Clock PH on the detection gated by the arming, so that a detection that
* rises inside the blanking time and is still asserted when it ends toggles
* PH then. A detection edge dropped by the blanking would otherwise hold PH
* until the detection fell and rose again, and the loop stalls if it never
* falls.
Ahigh high ctrl_high
Adecide [detect_d armed] decide ctrl_and
Aphase high decide ph_set ph_reset ph_d NULL ctrl_toggle

* count PH edges, then step to the middle code and to the run code
Acount blanking start_phase ctrl_count
Arun_count blanking mid_phase ctrl_run_count
Arun mid_phase run_phase ctrl_inv
Afirst start_phase later_phase ctrl_inv

* Pick the middle or the run code, holding the bits that both share, because
* the mux alone glitches at the step
Apick_mid0 [mid0_d mid_phase] pick_mid0 ctrl_and
Apick_mid1 [mid1_d mid_phase] pick_mid1 ctrl_and
Apick_mid2 [mid2_d mid_phase] pick_mid2 ctrl_and
Apick_mid3 [mid3_d mid_phase] pick_mid3 ctrl_and
Apick_mid4 [mid4_d mid_phase] pick_mid4 ctrl_and
Apick_run0 [run0_d run_phase] pick_run0 ctrl_and
Apick_run1 [run1_d run_phase] pick_run1 ctrl_and
Apick_run2 [run2_d run_phase] pick_run2 ctrl_and
Apick_run3 [run3_d run_phase] pick_run3 ctrl_and
Apick_run4 [run4_d run_phase] pick_run4 ctrl_and
Akeep_late0 [mid0_d run0_d] keep_late0 ctrl_and
Akeep_late1 [mid1_d run1_d] keep_late1 ctrl_and
Akeep_late2 [mid2_d run2_d] keep_late2 ctrl_and
Akeep_late3 [mid3_d run3_d] keep_late3 ctrl_and
Akeep_late4 [mid4_d run4_d] keep_late4 ctrl_and
Alate0 [pick_mid0 pick_run0 keep_late0] late0 ctrl_or
Alate1 [pick_mid1 pick_run1 keep_late1] late1 ctrl_or
Alate2 [pick_mid2 pick_run2 keep_late2] late2 ctrl_or
Alate3 [pick_mid3 pick_run3 keep_late3] late3 ctrl_or
Alate4 [pick_mid4 pick_run4 keep_late4] late4 ctrl_or

* pick the start code or the later one in the same way
Apick_start0 [start0_d start_phase] pick_start0 ctrl_and
Apick_start1 [start1_d start_phase] pick_start1 ctrl_and
Apick_start2 [start2_d start_phase] pick_start2 ctrl_and
Apick_start3 [start3_d start_phase] pick_start3 ctrl_and
Apick_start4 [start4_d start_phase] pick_start4 ctrl_and
Apick_later0 [late0 later_phase] pick_later0 ctrl_and
Apick_later1 [late1 later_phase] pick_later1 ctrl_and
Apick_later2 [late2 later_phase] pick_later2 ctrl_and
Apick_later3 [late3 later_phase] pick_later3 ctrl_and
Apick_later4 [late4 later_phase] pick_later4 ctrl_and
Akeep0 [start0_d late0] keep0 ctrl_and
Akeep1 [start1_d late1] keep1 ctrl_and
Akeep2 [start2_d late2] keep2 ctrl_and
Akeep3 [start3_d late3] keep3 ctrl_and
Akeep4 [start4_d late4] keep4 ctrl_and
Asel0 [pick_start0 pick_later0 keep0] sel0_d ctrl_or
Asel1 [pick_start1 pick_later1 keep1] sel1_d ctrl_or
Asel2 [pick_start2 pick_later2 keep2] sel2_d ctrl_or
Asel3 [pick_start3 pick_later3 keep3] sel3_d ctrl_or
Asel4 [pick_start4 pick_later4 keep4] sel4_d ctrl_or

* bridge outputs
Aoutputs [en_d ph_d ofs_d swap_d sel0_d sel1_d sel2_d sel3_d sel4_d en_d]
+ [en_level ph_level ofs_level swap_level sel0_level sel1_level sel2_level sel3_level
+ sel4_level qen_level] ctrl_dac

* Drive the pins between the rails
Ben en 0 V = v(vss) + v(en_level)*v(vdd, vss)
Bph ph 0 V = v(vss) + v(ph_level)*v(vdd, vss)
Bofs ofs 0 V = v(vss) + v(ofs_level)*v(vdd, vss)
Bswap swap 0 V = v(vss) + v(swap_level)*v(vdd, vss)
Bsel0 sel0 0 V = v(vss) + v(sel0_level)*v(vdd, vss)
Bsel1 sel1 0 V = v(vss) + v(sel1_level)*v(vdd, vss)
Bsel2 sel2 0 V = v(vss) + v(sel2_level)*v(vdd, vss)
Bsel3 sel3 0 V = v(vss) + v(sel3_level)*v(vdd, vss)
Bsel4 sel4 0 V = v(vss) + v(sel4_level)*v(vdd, vss)
Bqen qen 0 V = v(vss) + v(qen_level)*v(vdd, vss)
.ends inj_ctrl
