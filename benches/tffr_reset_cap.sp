* isopitch_tffr_1 charge drawn by RESET_B with CLK low, T high and Q low
.include corner.spice
.include cell.spice

* SET BY THE TEST
.param pin_slew=0.08   $ ns, 20 to 80 %
.param after=0.3       $ ns of charge read after each ramp

* EDGES
* RESET_B holds Q at 0 from the start, rises at 4 ns, while the open master holds
* T^Q = 1, and falls 2 ns later.
.param full={pin_slew/0.6}
.param up=4
.param down={up + 2}

vdd vdd 0 {vdd}
vclk clk 0 0
vt t 0 {vdd}
vreset reset_b 0 pwl(0 0 {up*1n} 0 {(up + full)*1n} {vdd} {down*1n} {vdd} {(down + full)*1n} 0)
x0 clk t reset_b q q_n vdd 0 isopitch_tffr_1
cq q 0 1f
cqn q_n 0 1f

.tran 5p {(down + 2)*1n}

* Q stands at 0 and Q_N at 1 through both edges
.meas tran q_top max v(q) from={(up - 0.5)*1n} to={(down + 2)*1n}
.meas tran q_bottom min v(q) from={(up - 0.5)*1n} to={(down + 2)*1n}
.meas tran qn_bottom min v(q_n) from={(up - 0.5)*1n} to={(down + 2)*1n}

* CHARGE FROM THE PIN'S SOURCE, FF OVER VDD
.meas tran charge_rise integ i(vreset) from={up*1n} to={(up + full + after)*1n}
.meas tran charge_fall integ i(vreset) from={down*1n} to={(down + full + after)*1n}
.meas tran c_rise param='-charge_rise/vdd*1e15'
.meas tran c_fall param='charge_fall/vdd*1e15'

.end
