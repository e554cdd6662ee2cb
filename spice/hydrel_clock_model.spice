* Hydrel clock path, behavioural twin of hydrel_clock fitted at the corner
* The fitted values come as global parameters (clk_*) from benches/loop.py, which writes them per corner.

.subckt hydrel_clock vctrl vvar band0 band1 band2 band3 ib_osc ib_div ib_buf ref_buf div_rst
+ out_p out_n i_p i_n q_p q_n fb vref vdd vss

* bias outputs loaded as by the blocks' diode-connected mirrors
rib_osc vdd ib_osc {clk_rbias}
rib_div vdd ib_div {clk_rbias}
rib_buf vdd ib_buf {clk_rbias}

* the divider's swing reference, its own ladder of kit resistors so that vref follows the corner
xrl1 vref vdd vss sky130_fd_pr__res_high_po_0p35 L=55.4 mult=1 m=1
xrl2 vcb vref vss sky130_fd_pr__res_high_po_0p35 L=5.4 mult=1 m=1
xrl3 vss vcb vss sky130_fd_pr__res_high_po_0p35 L=93.4 mult=1 m=1
cvref vref vss 0.45p

* oscillator phase beyond clk_f0, 1 V a radian
* A deck holds the node at 0 V with .ic, because the integrator has no DC path.
bfreq vss phase i = 1p * 6.283185307179586 * (clk_fa + clk_fb * (v(vctrl) - clk_v0)
+ + clk_fc * (v(vctrl) - clk_v0) * (v(vctrl) - clk_v0) - clk_f0)
cphase phase vss 1p

* I/Q phase, half the oscillator's
btheta theta vss v = 3.141592653589793 * clk_f0 * time + 0.5 * v(phase)

* divider outputs as fitted Fourier series of theta, behind the divider's output resistance
bip ip_src vss v = clk_i_cm + 0.5 * (clk_i_a1 * cos(v(theta)) + clk_i_b1 * sin(v(theta))
+ + clk_i_a3 * cos(3 * v(theta)) + clk_i_b3 * sin(3 * v(theta)) + clk_i_a5 * cos(5 * v(theta))
+ + clk_i_b5 * sin(5 * v(theta))) + clk_i_c2 * cos(2 * v(theta)) + clk_i_s2 * sin(2 * v(theta))
bin in_src vss v = clk_i_cm - 0.5 * (clk_i_a1 * cos(v(theta)) + clk_i_b1 * sin(v(theta))
+ + clk_i_a3 * cos(3 * v(theta)) + clk_i_b3 * sin(3 * v(theta)) + clk_i_a5 * cos(5 * v(theta))
+ + clk_i_b5 * sin(5 * v(theta))) + clk_i_c2 * cos(2 * v(theta)) + clk_i_s2 * sin(2 * v(theta))
bqp qp_src vss v = clk_q_cm + 0.5 * (clk_q_a1 * cos(v(theta)) + clk_q_b1 * sin(v(theta))
+ + clk_q_a3 * cos(3 * v(theta)) + clk_q_b3 * sin(3 * v(theta)) + clk_q_a5 * cos(5 * v(theta))
+ + clk_q_b5 * sin(5 * v(theta))) + clk_q_c2 * cos(2 * v(theta)) + clk_q_s2 * sin(2 * v(theta))
bqn qn_src vss v = clk_q_cm - 0.5 * (clk_q_a1 * cos(v(theta)) + clk_q_b1 * sin(v(theta))
+ + clk_q_a3 * cos(3 * v(theta)) + clk_q_b3 * sin(3 * v(theta)) + clk_q_a5 * cos(5 * v(theta))
+ + clk_q_b5 * sin(5 * v(theta))) + clk_q_c2 * cos(2 * v(theta)) + clk_q_s2 * sin(2 * v(theta))
rip ip_src i_p {clk_rout}
rin in_src i_n {clk_rout}
rqp qp_src q_p {clk_rout}
rqn qn_src q_n {clk_rout}

* follower output capacitance, an estimate from the 25 um follower's source junction and gate overlap
cip i_p vss {clk_cout}
cin i_n vss {clk_cout}
cqp q_p vss {clk_cout}
cqn q_n vss {clk_cout}

* output buffer, fitted swing and delay
bout_p out_p vss v = clk_out_cm + 0.5 * clk_out_peak * cos(2 * v(theta) - clk_out_phase)
bout_n out_n vss v = clk_out_cm - 0.5 * clk_out_peak * cos(2 * v(theta) - clk_out_phase)

* divide by 16 on I rising, reset released on a ref edge as in the TSPC divider
bidiff idiff vss v = v(i_p) - v(i_n)
aclk_in [idiff] [i_dig] clk_zero
aref_in [ref_buf div_rst] [ref_dig rst_in] clk_logic
async rst_in ref_dig rst_in null rst rst_b clk_sync
ainv i_dig i_dig_b clk_inv
agate rst_b i_dig_b null null gate gate_b clk_latch
aand [i_dig gate] count clk_and
adiv count fb_dig clk_div16
afb_out [fb_dig] [fb_src] clk_out
rfb fb_src fb {clk_rfb}

.model clk_zero adc_bridge(in_low=-1m in_high=1m rise_delay=1p fall_delay=1p)
.model clk_logic adc_bridge(in_low={0.5 * clk_vdd - 1m} in_high={0.5 * clk_vdd + 1m} rise_delay=1p
+ fall_delay=1p)
.model clk_sync d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay={clk_sync_delay}
+ fall_delay={clk_sync_delay})
.model clk_inv d_inverter(rise_delay=1p fall_delay=1p)
.model clk_latch d_dlatch(data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p rise_delay=1p
+ fall_delay=1p)
.model clk_and d_and(rise_delay=1p fall_delay=1p)
.model clk_div16 d_fdiv(div_factor=16 high_cycles=8 i_count={clk_div16_count} rise_delay={clk_div16_delay}
+ fall_delay={clk_div16_delay})
.model clk_out dac_bridge(out_low=0 out_high={clk_vdd} out_undef={0.5 * clk_vdd} t_rise={clk_fb_edge}
+ t_fall={clk_fb_edge})
.ends hydrel_clock
