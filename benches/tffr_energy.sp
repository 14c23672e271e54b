* isopitch_tffr_1 energy of the rising CLK edges at which Q toggles
.include corner.spice
.include cell.spice

* SET BY THE TEST
.param clk_slew=0.25   $ ns, 20 to 80 %
.param load=0.06       $ pF on Q and on Q_N
.param window=4        $ ns of supply charge after each edge starts

* EDGES
.param clk_full={clk_slew/0.6}
.param up=4 down=16    $ ns, 50 % points of the edges that store 1 and 0
.param up_start={up - clk_full/2 - 0.05} down_start={down - clk_full/2 - 0.05}

vdd vdd 0 {vdd}
vt t 0 {vdd}
vreset reset_b 0 pwl(0 0 0.29n 0 0.31n {vdd})
vclk clk 0 pwl(0 0 {(up - clk_full/2)*1n} 0 {(up + clk_full/2)*1n} {vdd}
+ {(up + 6 - clk_full/2)*1n} {vdd} {(up + 6 + clk_full/2)*1n} 0
+ {(down - clk_full/2)*1n} 0 {(down + clk_full/2)*1n} {vdd})
x0 clk t reset_b q q_n vdd 0 isopitch_tffr_1
cq q 0 {load*1p}
cqn q_n 0 {load*1p}

.tran 5p {(down + window + 0.5)*1n}

* ENERGY, PJ
* The quiescent current is read just before each edge, and the load's C V^2 comes
* off the output that rises (Q at the first edge, Q_N at the second).
.meas tran q_up find v(q) at={(up_start + window)*1n}
.meas tran q_down find v(q) at={(down_start + window)*1n}
.meas tran quiet_up avg i(vdd) from={(up_start - 1)*1n} to={(up_start - 0.2)*1n}
.meas tran quiet_down avg i(vdd) from={(down_start - 1)*1n} to={(down_start - 0.2)*1n}
.meas tran charge_up integ i(vdd) from={up_start*1n} to={(up_start + window)*1n}
.meas tran charge_down integ i(vdd) from={down_start*1n} to={(down_start + window)*1n}
.meas tran energy_up param='-(charge_up - quiet_up*window*1n)*vdd*1e12 - load*vdd*vdd'
.meas tran energy_down param='-(charge_down - quiet_down*window*1n)*vdd*1e12 - load*vdd*vdd'

.end
