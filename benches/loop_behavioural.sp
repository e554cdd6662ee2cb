Hydrel behavioural loop, phase step and region-II recovery

* Ideal blocks with the planned gains and the port lists of the transistor cells

.param vdd=1.8
.param f_vco=3.2g vctrl_lock=0.9 kvco=40meg
.param gm=0.4m tpul=3 n0=4
.param t_dz=2.5n i_unit=20u
.param r_lf=5.5k c1_lf=46p c2_lf=2.9p
.param t_ref=10n t_first=2.5n two_pi=6.283185307179586
.param f_iq={f_vco/2} quarter={1/(4*f_iq)}

* start state, changed per run with alterparam
.param step_ps=20 vctrl_start=0.9 div_start=7

* phase of the 1.6 GHz pair at the first reference edge, placed so that the
* falling crossing of I comes step_ps after it
.param psi_first={two_pi/4 - two_pi*f_iq*step_ps*1e-12}
.param phase_start={2*psi_first - two_pi*f_vco*t_first - two_pi*kvco*(vctrl_start-vctrl_lock)*t_first}

.global vco_phase

* logic levels of the XSPICE parts
.model logic_in adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model gate_and d_and(rise_delay=2p fall_delay=2p)
.model gate_or d_or(rise_delay=2p fall_delay=2p)
.model gate_inv d_inverter(rise_delay=1p fall_delay=1p)
.model tie_low d_pulldown
.model tie_high d_pullup


**** oscillator
* The excess phase over f_vco is integrated on a capacitor (1 V per radian) and
* shared with the divider as the global node vco_phase. The divider reads the
* phase instead of dividing the 3.2 GHz waveform, so the time step only has to
* resolve 1.6 GHz.
.subckt osc osc_p osc_n ct vctrl vvar band0 band1 band2 band3 ib vdd vss
b_freq vss vco_phase i = 1p*2*pi*{kvco}*(v(vctrl)-{vctrl_lock})
c_phase vco_phase vss 1p
b_p osc_p vss v = 0.8 + 0.5*cos(2*pi*{f_vco}*time + v(vco_phase))
b_n osc_n vss v = 0.8 - 0.5*cos(2*pi*{f_vco}*time + v(vco_phase))
.ends

**** quadrature divider
* I = cos(theta/2), Q lags I by a quarter period
.subckt div2 osc_p osc_n ib i_p i_n q_p q_n vdd vss
b_ip i_p vss v = 0.75 + 0.25*cos((2*pi*{f_vco}*time + v(vco_phase))/2)
b_in i_n vss v = 0.75 - 0.25*cos((2*pi*{f_vco}*time + v(vco_phase))/2)
b_qp q_p vss v = 0.75 + 0.25*sin((2*pi*{f_vco}*time + v(vco_phase))/2)
b_qn q_n vss v = 0.75 - 0.25*sin((2*pi*{f_vco}*time + v(vco_phase))/2)
.ends

**** sampler
* Every ref edge has a breakpoint at its midpoint, so the hold starts exactly
* on a time point. The 0.1 ps tracking time constant delays the sample by 0.1 ps.
.subckt track_hold ref in out vss
b_track vss out i = v(ref) < 0.901 ? 10*(v(in)-v(out)) : 0
c_hold out vss 1p
.ends

.subckt sampler ref i_p i_n q_p q_n si_p si_n sq_p sq_n vdd vss
x_ip ref i_p si_p vss track_hold
x_in ref i_n si_n vss track_hold
x_qp ref q_p sq_p vss track_hold
x_qn ref q_n sq_n vss track_hold
.ends

**** sub-sampling pump
.subckt pump ref i_p i_n q_p q_n si_p si_n tpul0 tpul1 tpul2 pump_en vctrl ib ibd vdd vss
* time since the ref midpoint, 1 V per ns
b_timer vss timer i = v(ref) > 0.9 ? 1m : (v(timer) > 1u ? -0.1*v(timer) : 0)
c_timer timer vss 1p

* pulse of tpul+5 quarter periods, 8 quarter periods after the edge
b_width width vss v = {quarter*1e9}*(5 + (v(tpul0)>0.9) + 2*(v(tpul1)>0.9) + 4*(v(tpul2)>0.9))
b_window window vss v = min(max((v(timer)-{8*quarter*1e9}+0.01)/0.02,0),1)
+ - min(max((v(timer)-{8*quarter*1e9}-v(width)+0.01)/0.02,0),1)

* the timer falls through the window when ref drops, so ref gates it too
b_gm vss vctrl i = (v(pump_en) > 0.9 && v(ref) > 0.9) ? {gm}*(v(si_p)-v(si_n))*v(window) : 0
.ends

**** comparator
.subckt comparator clk inp inn out vdd vss
b_decide decision vss v = v(inp) > v(inn) ? {vdd} : 0
a_in [clk decision] [clk_d decision_d] logic_in
a_latch decision_d clk_d null null out_d null flop
a_out [out_d] [out] logic_out
.ends

**** dead-zone controller
* A shift register keeps the last seven cycles with com_q or a passed pulse.
* en stays set while any of the last N0 of them was dirty.
.subckt dzac clk com_q passed n0_0 n0_1 n0_2 dzac_en en vdd vss
b_count count vss v = (v(n0_0)>0.9) + 2*(v(n0_1)>0.9) + 4*(v(n0_2)>0.9)
b_t1 t1 vss v = v(count) > 0.5 ? {vdd} : 0
b_t2 t2 vss v = v(count) > 1.5 ? {vdd} : 0
b_t3 t3 vss v = v(count) > 2.5 ? {vdd} : 0
b_t4 t4 vss v = v(count) > 3.5 ? {vdd} : 0
b_t5 t5 vss v = v(count) > 4.5 ? {vdd} : 0
b_t6 t6 vss v = v(count) > 5.5 ? {vdd} : 0
b_t7 t7 vss v = v(count) > 6.5 ? {vdd} : 0
a_in [clk com_q passed dzac_en t1 t2 t3 t4 t5 t6 t7]
+ [clk_d com_q_d passed_d on_d t1_d t2_d t3_d t4_d t5_d t6_d t7_d] logic_in
a_low low tie_low

* passed pulses seen since the last clock
a_seen low clk_d passed_d null seen null flop
a_dirty [com_q_d seen] dirty gate_or

a_r1 dirty clk_d null null r1 null flop
a_r2 r1 clk_d null null r2 null flop
a_r3 r2 clk_d null null r3 null flop
a_r4 r3 clk_d null null r4 null flop
a_r5 r4 clk_d null null r5 null flop
a_r6 r5 clk_d null null r6 null flop
a_r7 r6 clk_d null null r7 null flop

a_w1 [r1 t1_d] w1 gate_and
a_w2 [r2 t2_d] w2 gate_and
a_w3 [r3 t3_d] w3 gate_and
a_w4 [r4 t4_d] w4 gate_and
a_w5 [r5 t5_d] w5 gate_and
a_w6 [r6 t6_d] w6 gate_and
a_w7 [r7 t7_d] w7 gate_and
a_any [w1 w2 w3 w4 w5 w6 w7] any gate_or
a_en [any on_d] en_d gate_and
a_out [en_d] [en] logic_out
.ends

**** helper PFD and dead-zone gate
* With en low a pulse passes only if it outlasts t_dz, and then whole but
* delayed by t_dz. The pass latch is set where the pulse overlaps its own
* delayed copy and cleared when the copy ends. Its output is the passed flag.
.model dead_zone d_buffer(rise_delay={t_dz} fall_delay={t_dz})
.model reset_delay d_and(rise_delay=150p fall_delay=20p)

.subckt pfd ref fb en fll_on up dn passed vdd vss
a_in [ref fb en fll_on] [ref_d fb_d en_d on_d] logic_in
a_high high tie_high
a_low low tie_low

* armed on the first falling ref edge after fll_on rises
a_ref_n ref_d ref_n gate_inv
a_on_n on_d on_n gate_inv
a_arm high ref_n null on_n armed null flop

* three-state PFD
a_up high ref_d null clear up_raw null flop
a_dn high fb_d null clear dn_raw null flop
a_both [up_raw dn_raw] both reset_delay
a_armed_n armed armed_n gate_inv
a_clear [both armed_n] clear gate_or

* dead-zone gate
a_up_late up_raw up_late dead_zone
a_dn_late dn_raw dn_late dead_zone
a_up_long [up_raw up_late] up_long gate_and
a_dn_long [dn_raw dn_late] dn_long gate_and
a_up_done up_late up_done gate_inv
a_dn_done dn_late dn_done gate_inv
a_up_pass low low up_long up_done up_pass null flop
a_dn_pass low low dn_long dn_done dn_pass null flop
a_passed [up_pass dn_pass] passed_d gate_or

* en selects the raw pulses, otherwise the gated ones
a_en_n en_d en_n gate_inv
a_up_open [up_raw en_d] up_open gate_and
a_dn_open [dn_raw en_d] dn_open gate_and
a_up_gate [up_pass en_n] up_gate gate_and
a_dn_gate [dn_pass en_n] dn_gate gate_and
a_up_any [up_open up_gate] up_any gate_or
a_dn_any [dn_open dn_gate] dn_any gate_or
a_up_on [up_any armed] up_d gate_and
a_dn_on [dn_any armed] dn_d gate_and
a_out [up_d dn_d passed_d] [up dn passed] logic_out
.ends

**** helper pump
.subckt fll_pump up dn vctrl tpul0 tpul1 tpul2 ib vdd vss
b_pump vss vctrl i = {i_unit}*(5 + (v(tpul0)>0.9) + 2*(v(tpul1)>0.9) + 4*(v(tpul2)>0.9))*(v(up)-v(dn))/{vdd}
.ends

**** feedback divider
* The reset is released on a ref edge. From the start state 0111 the first
* rising I edge after the release raises fb.
.subckt div16 i_p i_n ref div_rst fb vdd vss
b_clock clock vss v = min(max(0.9 + 10*(v(i_p)-v(i_n)), 0), {vdd})

* start state, 7 unless a run moves it
b_bit0 bit0 vss v = {vdd*(div_start-2*floor(div_start/2))}
b_bit1 bit1 vss v = {vdd*(floor(div_start/2)-2*floor(div_start/4))}
b_bit2 bit2 vss v = {vdd*(floor(div_start/4)-2*floor(div_start/8))}
b_bit3 bit3 vss v = {vdd*floor(div_start/8)}
a_in [clock ref div_rst bit0 bit1 bit2 bit3] [clock_d ref_d rst_d b0 b1 b2 b3] logic_in
a_b0_n b0 b0_n gate_inv
a_b1_n b1 b1_n gate_inv
a_b2_n b2 b2_n gate_inv
a_b3_n b3 b3_n gate_inv

a_rst_n rst_d rst_n gate_inv
a_run rst_n ref_d null null run null flop
a_hold run hold gate_inv
a_set0 [hold b0] set0 gate_and
a_set1 [hold b1] set1 gate_and
a_set2 [hold b2] set2 gate_and
a_set3 [hold b3] set3 gate_and
a_clr0 [hold b0_n] clr0 gate_and
a_clr1 [hold b1_n] clr1 gate_and
a_clr2 [hold b2_n] clr2 gate_and
a_clr3 [hold b3_n] clr3 gate_and

a_s0 q0_n clock_d set0 clr0 q0 q0_n flop
a_s1 q1_n q0_n set1 clr1 q1 q1_n flop
a_s2 q2_n q1_n set2 clr2 q2 q2_n flop
a_s3 q3_n q2_n set3 clr3 q3 q3_n flop
a_out [q3] [fb] logic_out
.ends

**** loop filter
* preset taps: psel 00 = 0.9 V, 01 = 0.6 V, 10 = 1.2 V, through 8 kOhm
.subckt loop_filter vctrl preset psel0 psel1 vdd vss
r_zero vctrl zero {r_lf}
c_1 zero vss {c1_lf}
c_2 vctrl vss {c2_lf}
b_tap tap vss v = v(psel1) > 0.9 ? 1.2 : (v(psel0) > 0.9 ? 0.6 : 0.9)
b_preset vss vctrl i = v(preset) > 0.9 ? (v(tap)-v(vctrl))/8k : 0
.ends


**** loop
v_vdd vdd 0 {vdd}
v_vss vss 0 0

* reference, 50 ps edges built from two half-swing sources in series so that
* each edge midpoint is a breakpoint (a repeating PWL drifts off its vertices
* after a few microseconds and stalls the time step)
v_ref_low ref_half 0 pulse(0 {vdd/2} {t_first-25p} 25p 25p {5n-25p} {t_ref})
v_ref_high ref ref_half pulse(0 {vdd/2} {t_first} 25p 25p {5n-25p} {t_ref})

* comparators 300 ps and controller 600 ps after the ref midpoint
v_clk_cmp clk_cmp 0 pulse(0 {vdd} {t_first+300p-25p} 50p 50p 4.95n {t_ref})
v_clk_dz clk_dz 0 pulse(0 {vdd} {t_first+600p-25p} 50p 50p 4.95n {t_ref})

* sequencer outputs at CLOSE
v_div_rst div_rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
v_pump_en pump_en 0 {vdd}
v_fll_on fll_on 0 {vdd}
v_dzac_en dzac_en 0 {vdd}
v_preset preset 0 0
v_tpul0 tpul0 0 {vdd*(tpul-2*floor(tpul/2))}
v_tpul1 tpul1 0 {vdd*(floor(tpul/2)-2*floor(tpul/4))}
v_tpul2 tpul2 0 {vdd*floor(tpul/4)}
v_n0_0 n0_0 0 {vdd*(n0-2*floor(n0/2))}
v_n0_1 n0_1 0 {vdd*(floor(n0/2)-2*floor(n0/4))}
v_n0_2 n0_2 0 {vdd*floor(n0/4)}

* bias pins idle, the gains already include the bias currents
x_osc osc_p osc_n vdd vctrl vdd vss vss vss vss vdd vdd vss osc
x_div2 osc_p osc_n vdd i_p i_n q_p q_n vdd vss div2
x_sampler ref i_p i_n q_p q_n si_p si_n sq_p sq_n vdd vss sampler
x_pump ref i_p i_n q_p q_n si_p si_n tpul0 tpul1 tpul2 pump_en vctrl vdd vdd vdd vss pump
x_cmp_q clk_cmp sq_n sq_p com_q vdd vss comparator
x_cmp_i clk_cmp si_n si_p com_i vdd vss comparator
x_dzac clk_dz com_q passed n0_0 n0_1 n0_2 dzac_en en vdd vss dzac
x_pfd ref fb en fll_on up dn passed vdd vss pfd
x_fll up dn vctrl tpul0 tpul1 tpul2 vdd vdd vss fll_pump
x_div16 i_p i_n ref div_rst fb vdd vss div16
x_lf vctrl preset vss vss vdd vss loop_filter

.ic v(vco_phase)={phase_start} v(vctrl)={vctrl_start} v(x_lf.zero)={vctrl_start}
.option method=trap

.control
set num_threads=1
let slope = 0.5*2*pi*1.6e9
let t_first = 2.5e-9
let t_ref = 10e-9

* runs: 1 phase step of +20 ps, 2 phase step of 250 ps, 3 start 8 MHz slow,
* 4 start 13 MHz slow (largest residual left by the band search), 5 in lock
* but with fb released 3.5 ns late, so the helper must pass a pulse
let run = 1
while run le 5

if run = 1
  alterparam step_ps=20
  alterparam vctrl_start=0.9
  alterparam div_start=7
  let cycles = 40
end
if run = 2
  alterparam step_ps=250
  alterparam vctrl_start=0.9
  alterparam div_start=7
  let cycles = 300
end
if run = 3
  alterparam step_ps=0
  alterparam vctrl_start=0.7
  alterparam div_start=7
  let cycles = 300
end
if run = 4
  alterparam step_ps=0
  alterparam vctrl_start=0.575
  alterparam div_start=7
  let cycles = 300
end
if run = 5
  alterparam step_ps=0
  alterparam vctrl_start=0.9
  alterparam div_start=2
  let cycles = 300
end
reset
let t_stop = t_first + cycles*t_ref
tran 1p $&t_stop 0 10p uic
rusage trantime

let idiff = v(i_p) - v(i_n)
let fb_rise = -1
meas tran fb_rise when v(fb)=0.9 rise=1 > /dev/null
let fb_offset_ps = (fb_rise - t_first)*1e12

* per-cycle readings
let error = vector(cycles)
let timing = vector(cycles)
let com_q_seen = vector(cycles)
let en_seen = vector(cycles)
let passed_seen = vector(cycles)
let last_timing = 0
let k = 0
while k lt cycles
  let t_edge = t_first + k*t_ref
  let t_held = t_edge + 1n
  let t_end = t_edge + t_ref
  let t_search = t_edge + last_timing - 312.5p

  let held_p = 0
  let held_n = 0
  meas tran held_p find v(si_p) at=$&t_held > /dev/null
  meas tran held_n find v(si_n) at=$&t_held > /dev/null
  let error[k] = (held_p - held_n)/slope*1e12

  * crossing of the stable slope, unwrapped against the previous cycle
  let crossing = 1
  meas tran crossing trig at=$&t_edge targ idiff val=0 fall=1 td=$&t_search > /dev/null
  if crossing lt 1
    let timing[k] = crossing*1e12
    let last_timing = crossing
  else
    let timing[k] = 1e6
  end

  let com_q_now = 0
  let en_now = 0
  let passed_now = 0
  meas tran com_q_now find v(com_q) at=$&t_held > /dev/null
  meas tran en_now find v(en) at=$&t_held > /dev/null
  meas tran passed_now max v(passed) from=$&t_edge to=$&t_end > /dev/null
  let com_q_seen[k] = com_q_now gt 0.9
  let en_seen[k] = en_now gt 0.9
  let passed_seen[k] = passed_now gt 0.9
  let k = k + 1
end

* lock figure over the last ten cycles, void if the helper was awake
let sampler_max_ps = 0
let timing_top = -1e9
let timing_bottom = 1e9
let awake = 0
let k = cycles - 10
while k lt cycles
  if abs(error[k]) gt sampler_max_ps
    let sampler_max_ps = abs(error[k])
  end
  if timing[k] gt timing_top
    let timing_top = timing[k]
  end
  if timing[k] lt timing_bottom
    let timing_bottom = timing[k]
  end
  let awake = awake + com_q_seen[k] + en_seen[k] + passed_seen[k]
  let k = k + 1
end
let timing_pp_ps = timing_top - timing_bottom
let lock_error_ps = max(sampler_max_ps, timing_pp_ps)
if awake gt 0
  let lock_error_ps = 1e6
end

* helper activity and relock
let en_max = 0
meas tran en_max max v(en) > /dev/null
let en_max = en_max/1.8
let passed_count = mean(passed_seen)*cycles
let com_q_count = mean(com_q_seen)*cycles
let en_first = 0
let en_last = 0
let com_q_last = 0
let last_bad = 0
let k = 0
while k lt cycles
  if com_q_seen[k] gt 0
    let com_q_last = k + 1
  end
  if en_seen[k] gt 0
    if en_first = 0
      let en_first = k + 1
    end
    let en_last = k + 1
  end
  if abs(error[k]) gt 5 | com_q_seen[k] gt 0 | en_seen[k] gt 0 | passed_seen[k] gt 0
    let last_bad = k + 1
  end
  let k = k + 1
end
let relock_cycle = last_bad + 1
let relocked = last_bad lt cycles
let relock_us = (relock_cycle - 1)*t_ref*1e6
let en_cleared = 1 - en_seen[cycles-1]
let t_edge_last = t_first + (cycles - 1)*t_ref
let fb_end = 1
meas tran fb_end trig at=$&t_edge_last targ v(fb) val=0.9 rise=1 td=$&t_edge_last > /dev/null
let fb_end_offset_ps = fb_end*1e12
let t_last = t_stop - 1p
let vctrl_end = 0
meas tran vctrl_end find v(vctrl) at=$&t_last > /dev/null

if run = 1
  let k = 0
  while k lt cycles
    let c = k + 1
    let e = floor(error[k]*1000 + 0.5)/1000
    let t = floor(timing[k]*1000 + 0.5)/1000
    echo step_error_ps_$&c = $&e
    echo step_timing_ps_$&c = $&t
    let k = k + 1
  end
  echo step_fb_offset_ps = $&fb_offset_ps
  echo step_fb_end_offset_ps = $&fb_end_offset_ps
  echo step_sampler_max_ps = $&sampler_max_ps
  echo step_timing_pp_ps = $&timing_pp_ps
  echo step_lock_error_ps = $&lock_error_ps
  echo step_en_max = $&en_max
  echo step_com_q_count = $&com_q_count
  echo step_passed_count = $&passed_count
end

if run gt 1
  let k = 0
  while k lt cycles
    let c = k + 1
    if c lt 21 | c - 10*floor(c/10) eq 0
      let e = floor(error[k]*1000 + 0.5)/1000
      if run = 2
        echo phase_error_ps_$&c = $&e
      end
      if run = 3
        echo freq8_error_ps_$&c = $&e
      end
      if run = 4
        echo freq13_error_ps_$&c = $&e
      end
      if run = 5
        echo late_fb_error_ps_$&c = $&e
      end
    end
    let k = k + 1
  end
end

if run = 2
  echo phase_fb_offset_ps = $&fb_offset_ps
  echo phase_fb_end_offset_ps = $&fb_end_offset_ps
  echo phase_en_first_cycle = $&en_first
  echo phase_en_last_cycle = $&en_last
  echo phase_en_cleared = $&en_cleared
  echo phase_com_q_count = $&com_q_count
  echo phase_com_q_last_cycle = $&com_q_last
  echo phase_passed_count = $&passed_count
  echo phase_relocked = $&relocked
  echo phase_relock_cycle = $&relock_cycle
  echo phase_relock_us = $&relock_us
  echo phase_lock_error_ps = $&lock_error_ps
  echo phase_vctrl_end_v = $&vctrl_end
end

if run = 3
  echo freq8_fb_offset_ps = $&fb_offset_ps
  echo freq8_fb_end_offset_ps = $&fb_end_offset_ps
  echo freq8_en_first_cycle = $&en_first
  echo freq8_en_last_cycle = $&en_last
  echo freq8_en_cleared = $&en_cleared
  echo freq8_com_q_count = $&com_q_count
  echo freq8_com_q_last_cycle = $&com_q_last
  echo freq8_passed_count = $&passed_count
  echo freq8_relocked = $&relocked
  echo freq8_relock_cycle = $&relock_cycle
  echo freq8_relock_us = $&relock_us
  echo freq8_lock_error_ps = $&lock_error_ps
  echo freq8_vctrl_end_v = $&vctrl_end
end

if run = 4
  echo freq13_fb_offset_ps = $&fb_offset_ps
  echo freq13_fb_end_offset_ps = $&fb_end_offset_ps
  echo freq13_en_first_cycle = $&en_first
  echo freq13_en_last_cycle = $&en_last
  echo freq13_en_cleared = $&en_cleared
  echo freq13_com_q_count = $&com_q_count
  echo freq13_com_q_last_cycle = $&com_q_last
  echo freq13_passed_count = $&passed_count
  echo freq13_relocked = $&relocked
  echo freq13_relock_cycle = $&relock_cycle
  echo freq13_relock_us = $&relock_us
  echo freq13_lock_error_ps = $&lock_error_ps
  echo freq13_vctrl_end_v = $&vctrl_end
end

if run = 5
  echo late_fb_fb_offset_ps = $&fb_offset_ps
  echo late_fb_fb_end_offset_ps = $&fb_end_offset_ps
  echo late_fb_en_first_cycle = $&en_first
  echo late_fb_en_last_cycle = $&en_last
  echo late_fb_en_cleared = $&en_cleared
  echo late_fb_com_q_count = $&com_q_count
  echo late_fb_com_q_last_cycle = $&com_q_last
  echo late_fb_passed_count = $&passed_count
  echo late_fb_relocked = $&relocked
  echo late_fb_relock_cycle = $&relock_cycle
  echo late_fb_relock_us = $&relock_us
  echo late_fb_lock_error_ps = $&lock_error_ps
  echo late_fb_vctrl_end_v = $&vctrl_end
end

let run = run + 1
end
rusage time
.endc
.end
