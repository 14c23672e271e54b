* isopitch_srmux_1 energy of the rising CLK edge that stores 1 over a stored 0
.include corner.spice
.include cell.spice

* SET BY THE TEST
.param clk_slew=1.5    $ ns, 20 to 80 %
.param load=0.001      $ pF on Q
.param after=6         $ ns of supply charge after the edge's 50 % point

* EDGES
* A clock pulse at 1 ns stores 0 from P low, P rises at 2 ns, and the measured
* edge comes 12 ns later, so the cell has settled long before the quiet reading.
.param clk_full={clk_slew/0.6}
.param edge=14
.param start={edge - clk_full/2 - 0.05}
.param window={edge + after - start}

vdd vdd 0 {vdd}
vload load 0 {vdd}
vp p 0 pwl(0 0 1.99n 0 2.01n {vdd})
vsi si 0 0
vclk clk 0 pwl(0 0 0.99n 0 1.01n {vdd} 1.49n {vdd} 1.51n 0
+ {(edge - clk_full/2)*1n} 0 {(edge + clk_full/2)*1n} {vdd})
x0 clk load p si q vdd 0 isopitch_srmux_1
cq q 0 {load*1p}

.tran 5p {(edge + after + 0.5)*1n}

* ENERGY, PJ
.meas tran q_before find v(q) at={(start - 0.1)*1n}
.meas tran q_after find v(q) at={(edge + after)*1n}
.meas tran quiet avg i(vdd) from={(start - 1)*1n} to={(start - 0.2)*1n}
.meas tran charge integ i(vdd) from={start*1n} to={(edge + after)*1n}
.meas tran energy param='-(charge - quiet*window*1n)*vdd*1e12 - load*vdd*vdd'

.end
