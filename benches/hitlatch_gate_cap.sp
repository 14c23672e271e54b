* isopitch_hitlatch_1 charge drawn by GATE as it opens with D high over a stored 0
.include corner.spice
.include cell.spice

* SET BY THE TEST
.param pin_slew=0.08   $ ns, 20 to 80 %
.param after=0.3       $ ns of charge read after the ramp

* EDGES
* GATE is open from the start with D low and closes at 1 ns; D rises at 2 ns. GATE
* opens at 4 ns, so that Q rises, and closes 2 ns later.
.param full={pin_slew/0.6}
.param up=4
.param down={up + 2}

vdd vdd 0 {vdd}
vd d 0 pwl(0 0 1.99n 0 2.01n {vdd})
vgate gate 0 pwl(0 {vdd} 0.99n {vdd} 1.01n 0 {up*1n} 0 {(up + full)*1n} {vdd}
+ {down*1n} {vdd} {(down + full)*1n} 0)
x0 d gate q vdd 0 isopitch_hitlatch_1
cq q 0 1f

.tran 5p {(down + 2)*1n}

* Q is 0 before GATE opens and 1 after
.meas tran q_before find v(q) at={up*1n}
.meas tran q_after find v(q) at={down*1n}

* CHARGE FROM THE PIN'S SOURCE, FF OVER VDD
.meas tran charge_rise integ i(vgate) from={up*1n} to={(up + full + after)*1n}
.meas tran c_rise param='-charge_rise/vdd*1e15'

.end
