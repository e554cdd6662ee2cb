* Hydrel clock path: oscillator, coil, output buffer and both dividers
.include coil.spice

.subckt hydrel_clock vctrl vvar band0 band1 band2 band3 ib_osc ib_div ib_buf ref_buf div_rst
+ out_p out_n i_p i_n q_p q_n fb vref vdd vss
xosc osc_p osc_n ct vctrl vvar band0 band1 band2 band3 ib_osc vdd vss osc
xcoil osc_p osc_n ct coil
xbuf osc_p osc_n out_p out_n ib_buf vdd vss outbuf
xdiv osc_p osc_n ib_div i_p i_n q_p q_n vref vdd vss div2
xdiv16 i_p i_n ref_buf div_rst fb vdd vss div16
.ends hydrel_clock
