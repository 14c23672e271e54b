* isopitch_tffr_1 leakage at the end of a long quiet transient
.include corner.spice
.include cell.spice

* SET BY THE TEST
.param quiet=2000     $ ns, time of the reading
.param step=50        $ ns, largest time step

* !CLK&!T&RESET_B&!Q
vdd0 vdd0 0 {vdd}
vclk0 clk0 0 0
vt0 t0 0 0
vreset0 reset_b0 0 pwl(0 0 0.29n 0 0.31n {vdd})
x0 clk0 t0 reset_b0 q0 qn0 vdd0 0 isopitch_tffr_1
cq0 q0 0 1f
cqn0 qn0 0 1f

* !CLK&T&RESET_B&Q, toggled to 1 by a clock pulse
vdd1 vdd1 0 {vdd}
vclk1 clk1 0 pwl(0 0 0.99n 0 1.01n {vdd} 1.49n {vdd} 1.51n 0)
vt1 t1 0 {vdd}
vreset1 reset_b1 0 pwl(0 0 0.29n 0 0.31n {vdd})
x1 clk1 t1 reset_b1 q1 qn1 vdd1 0 isopitch_tffr_1
cq1 q1 0 1f
cqn1 qn1 0 1f

* CLK&!T&!RESET_B, cleared again after the clock edge
vdd2 vdd2 0 {vdd}
vclk2 clk2 0 pwl(0 0 0.99n 0 1.01n {vdd})
vt2 t2 0 0
vreset2 reset_b2 0 pwl(0 0 0.29n 0 0.31n {vdd} 1.99n {vdd} 2.01n 0)
x2 clk2 t2 reset_b2 q2 qn2 vdd2 0 isopitch_tffr_1
cq2 q2 0 1f
cqn2 qn2 0 1f

* Gear integration is needed here. With trapezoidal steps of 50 ns the cell's
* capacitances ring, and 0.11 uA was read flowing back into the third state's supply.
.option method=gear
.tran 10p {(quiet + 1)*1n} 0 {step*1n}

* POWER OF EVERY SOURCE, PW
.meas tran q0 find v(q0) at={quiet*1n}
.meas tran q1 find v(q1) at={quiet*1n}
.meas tran q2 find v(q2) at={quiet*1n}
.meas tran power0 find par('-(v(vdd0)*i(vdd0) + v(clk0)*i(vclk0) + v(t0)*i(vt0) + v(reset_b0)*i(vreset0))*1e12') at={quiet*1n}
.meas tran power1 find par('-(v(vdd1)*i(vdd1) + v(clk1)*i(vclk1) + v(t1)*i(vt1) + v(reset_b1)*i(vreset1))*1e12') at={quiet*1n}
.meas tran power2 find par('-(v(vdd2)*i(vdd2) + v(clk2)*i(vclk2) + v(t2)*i(vt2) + v(reset_b2)*i(vreset2))*1e12') at={quiet*1n}

.end
