* Hydrel core: the analog blocks and the clk25 divider
* A deck includes the clock path beside this file, as transistors (hydrel_clock.spice) or as its fitted
* behavioural twin (hydrel_clock_model.spice). Both define hydrel_clock with the same ports.

* frequency-locked helper and dead-zone controller
.subckt hydrel_helper ref_buf fll_on dzac_en com_q n0_0 n0_1 n0_2 tpul0 tpul1 tpul2
+ en passed fb vctrl ib_fll vref vdd vss
xreffall ref_buf vss vss vdd vdd ref_fall sky130_fd_sc_hd__inv_2
xdzac ref_fall com_q passed n0_0 n0_1 n0_2 dzac_en en vdd vss dzac
xpfd ref_buf fb en fll_on up dn passed vdd vss pfd
xfll up dn vctrl tpul0 tpul1 tpul2 ib_fll vref vdd vss fll_pump
.ends hydrel_helper

.subckt hydrel_core ref band0 band1 band2 band3 tpul0 tpul1 tpul2 pump_en fll_on dzac_en
+ n0_0 n0_1 n0_2 preset psel0 psel1 div_rst pd out_p out_n com_q com_i fb clk25 vctrl vdd vss

* bias and clock path
xbias pd ib_osc ib_div ib_pump ib_pbuf ib_fll ib_buf vvar vdd vss bias
xclock vctrl vvar band0 band1 band2 band3 ib_osc ib_div ib_buf ref_buf div_rst
+ out_p out_n i_p i_n q_p q_n fb vref vdd vss hydrel_clock

* sub-sampling detector
xsampler ref i_p i_n q_p q_n si_p si_n sq_p sq_n vdd vss sampler
xpump ref_buf i_p i_n q_p q_n si_p si_n tpul0 tpul1 tpul2 pump_en vctrl ib_pump ib_pbuf vdd vss pump
xlf vctrl preset psel0 psel1 vdd vss loop_filter

* comparators, half a gate-delay chain after the sample and well inside the 5 ns hold
xcmpq cmp_clk sq_n sq_p com_q vdd vss comparator
xcmpi cmp_clk si_p si_n com_i vdd vss comparator

xhelper ref_buf fll_on dzac_en com_q n0_0 n0_1 n0_2 tpul0 tpul1 tpul2
+ en passed fb vctrl ib_fll vref vdd vss hydrel_helper

* reference distribution
xrefbuf ref vss vss vdd vdd ref_buf sky130_fd_sc_hd__buf_4
xcmpdly ref_buf vss vss vdd vdd cmp_clk sky130_fd_sc_hd__dlygate4sd3_1

* clk25 for the logic: ref divided by 4
xdiv4a ref_buf div4a_n vss vss vdd vdd div4a div4a_n sky130_fd_sc_hd__dfxbp_1
xdiv4b div4a_n div4b_n vss vss vdd vdd clk25 div4b_n sky130_fd_sc_hd__dfxbp_1
.ends hydrel_core
