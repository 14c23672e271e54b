* isopitch_tffr_1 setup and hold of T against the rising CLK edge
.include corner.spice
.include cell.spice

* SET BY THE TEST
.param hold=0          $ 0 places a setup, 1 a hold
.param level=1         $ level the T edge moves to
.param figure=0.5      $ ns, the constraint under test
.param short=0.2       $ share of the figure moved toward the failing side
.param t_slew=0.6      $ ns, 20 to 80 %
.param clk_slew=0.6    $ ns, 20 to 80 %

* EDGES
.param t_full={t_slew/0.6} clk_full={clk_slew/0.6}
.param near={figure - short*abs(figure)}
.param sign={1 - 2*hold}
.param clk_at={3 + abs(figure) + t_full + clk_full}
.param t_figure={clk_at - sign*figure} t_near={clk_at - sign*near}
.param end_figure={max(t_figure + t_full/2, clk_at + clk_full/2) + 1}
.param end_near={max(t_near + t_full/2, clk_at + clk_full/2) + 1}
.param watch={clk_at - clk_full/2}

* One flop with its own T. The clock pulse at 1 ns toggles it to 1 where T starts high,
* and at 2 ns T takes the level it has before the measured edge.
.subckt point clk reset_b q q_n vdd stored=0 edge=0
vt t 0 pwl(0 {stored*vdd} 1.99n {stored*vdd} 2.01n {(1 - level)*vdd}
+ {(edge - t_full/2)*1n} {(1 - level)*vdd} {(edge + t_full/2)*1n} {level*vdd})
x1 clk t reset_b q q_n vdd 0 isopitch_tffr_1
cq q 0 1f
cqn q_n 0 1f
.ends

vdd vdd 0 {vdd}
vreset reset_b 0 pwl(0 0 0.29n 0 0.31n {vdd})
vclk clk 0 pwl(0 0 0.99n 0 1.01n {vdd} 1.49n {vdd} 1.51n 0
+ {(clk_at - clk_full/2)*1n} 0 {(clk_at + clk_full/2)*1n} {vdd})

* STORED 0 AND 1, AT THE FIGURE AND SHORT OF IT
x0 clk reset_b q0 qn0 vdd point stored=0 edge={t_figure}
x1 clk reset_b q1 qn1 vdd point stored=1 edge={t_figure}
x2 clk reset_b q2 qn2 vdd point stored=0 edge={t_near}
x3 clk reset_b q3 qn3 vdd point stored=1 edge={t_near}

.tran 10p {(end_near + 0.2)*1n}

.meas tran q0_end find v(q0) at={end_figure*1n}
.meas tran q1_end find v(q1) at={end_figure*1n}
.meas tran q2_end find v(q2) at={end_near*1n}
.meas tran q3_end find v(q3) at={end_near*1n}
.meas tran q0_high max v(q0) from={watch*1n} to={end_figure*1n}
.meas tran q1_high max v(q1) from={watch*1n} to={end_figure*1n}
.meas tran q2_high max v(q2) from={watch*1n} to={end_near*1n}
.meas tran q3_high max v(q3) from={watch*1n} to={end_near*1n}
.meas tran q0_low min v(q0) from={watch*1n} to={end_figure*1n}
.meas tran q1_low min v(q1) from={watch*1n} to={end_figure*1n}
.meas tran q2_low min v(q2) from={watch*1n} to={end_near*1n}
.meas tran q3_low min v(q3) from={watch*1n} to={end_near*1n}

.end
