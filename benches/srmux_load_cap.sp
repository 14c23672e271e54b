* isopitch_srmux_1 charge drawn by LOAD with CLK low, P high and SI low
.include corner.spice
.include cell.spice

* SET BY THE TEST
.param pin_slew=0.08   $ ns, 20 to 80 %
.param after=0.3       $ ns of charge read after each ramp

* EDGES
* A clock pulse at 1 ns stores 0 from SI. LOAD rises at 4 ns, so that the open
* master follows P, and falls 2 ns later.
.param full={pin_slew/0.6}
.param up=4
.param down={up + 2}

vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 0.99n 0 1.01n {vdd} 1.49n {vdd} 1.51n 0)
vload load 0 pwl(0 0 {up*1n} 0 {(up + full)*1n} {vdd} {down*1n} {vdd} {(down + full)*1n} 0)
vp p 0 {vdd}
vsi si 0 0
x0 clk load p si q vdd 0 isopitch_srmux_1
cq q 0 1f

.tran 5p {(down + 2)*1n}

* Q stands at 0 through both edges
.meas tran q_top max v(q) from={(up - 0.5)*1n} to={(down + 2)*1n}
.meas tran q_bottom min v(q) from={(up - 0.5)*1n} to={(down + 2)*1n}

* CHARGE FROM THE PIN'S SOURCE, FF OVER VDD
.meas tran charge_rise integ i(vload) from={up*1n} to={(up + full + after)*1n}
.meas tran charge_fall integ i(vload) from={down*1n} to={(down + full + after)*1n}
.meas tran c_rise param='-charge_rise/vdd*1e15'
.meas tran c_fall param='charge_fall/vdd*1e15'

.end
