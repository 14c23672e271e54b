* isopitch_coldrv_2 TE_B enables Z, Z held at the other rail from the operating point
.include corner.spice
.include cell.spice

* SET BY THE TEST
.param te_slew=1.5     $ ns, 20 to 80 %
.param load=0.001      $ pF on Z

* EDGES
* Z of x1 (A high) is held at 0 and Z of x0 (A low) at VDD through 1 kohm from the
* operating point on. The holds let go at 1.5 ns and TE_B starts to fall 0.5 ns later.
.param te_full={te_slew/0.6}
.param let_go=1.5
.param start={let_go + 0.5}

vdd vdd 0 {vdd}
vte te_b 0 pwl(0 {vdd} {start*1n} {vdd} {(start + te_full)*1n} 0)
va1 a1 0 {vdd}
va0 a0 0 0
x1 a1 te_b z1 vdd 0 isopitch_coldrv_2
x0 a0 te_b z0 vdd 0 isopitch_coldrv_2
c1 z1 0 {load*1p}
c0 z0 0 {load*1p}

vhold hold 0 pwl(0 1 {(let_go - 0.01)*1n} 1 {let_go*1n} 0)
s1 z1 0 hold 0 hold_switch
s0 z0 vdd hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12

.tran 5p {(start + te_full + 3)*1n}

* HELD LEVELS
.meas tran z1_held find v(z1) at={(let_go - 0.02)*1n}
.meas tran z0_held find v(z0) at={(let_go - 0.02)*1n}

* DELAY AND TRANSITION, NS
.meas tran cell_rise trig v(te_b) val={vdd/2} fall=1 targ v(z1) val={vdd/2} rise=1
.meas tran rise_transition trig v(z1) val={0.2*vdd} rise=1 targ v(z1) val={0.8*vdd} rise=1
.meas tran cell_fall trig v(te_b) val={vdd/2} fall=1 targ v(z0) val={vdd/2} fall=1
.meas tran fall_transition trig v(z0) val={0.8*vdd} fall=1 targ v(z0) val={0.2*vdd} fall=1
.meas tran z1_end find v(z1) at={(start + te_full + 3 - 0.01)*1n}
.meas tran z0_end find v(z0) at={(start + te_full + 3 - 0.01)*1n}

.end
