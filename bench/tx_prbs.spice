* bench prbs7 generator clocked by a receiver clock
* launch runs from a rising clk edge at vdd/2 to the middle of the legs' ramp. Every xspice delay
* is set, because the models default to 1 ns.

.subckt tx_prbs clk start drvp drvn vdd=1.8 common=1.2 launch=100p ui=1n
* the clock's bridge switches at the first time point past vdd/2, which at a 40 ps step limit made
* each launch up to 28 ps late. A steeper copy of the clock on 100 fF makes ngspice shorten its
* steps at each crossing. A 10 mV tanh was stepped over as often as not, and 0.1 V held nine in
* ten launches within 1.5 ps at tt.
bsharp sharp 0 v = vdd/2*(1 + tanh((v(clk) - vdd/2)/0.1))
csharp sharp 0 100f
aclk [sharp start 0] [dclk den dzero] tx_sense

* two ticks a clock cycle, the second one ui after the edge
alate dclk dclk_late tx_width
anot dclk_late dclk_lateb tx_not
aeven [dclk dclk_lateb] even tx_and
aodd even odd tx_bit
aor [even odd] tick tx_or

* the enable changes between ticks, so the first tick is whole
atickb tick tickb tx_not
aen den tickb null null en enb tx_flop
agate [tick en] ck tx_and

* x^7 + x^6 + 1 from the seed 0x7f
aq0 feedback ck null null q0 q0b tx_seed
aq1 q0 ck null null q1 q1b tx_seed
aq2 q1 ck null null q2 q2b tx_seed
aq3 q2 ck null null q3 q3b tx_seed
aq4 q3 ck null null q4 q4b tx_seed
aq5 q4 ck null null q5 q5b tx_seed
aq6 q5 ck null null q6 q6b tx_seed
afeedback [q5 q6] feedback tx_xor

* unknown until the first tick, which the legs show as the common mode
aidle dzero ck null null idle idleb tx_unknown
ap [q0 idle] dp tx_xor
an [q0 idle] dn tx_xnor
alegs [dp dn] [drvp drvn] tx_legs

.model tx_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={launch-36p} fall_delay={launch-36p})
.model tx_width d_buffer(rise_delay={ui/4} fall_delay={ui/4})
.model tx_bit d_buffer(rise_delay={ui} fall_delay={ui})
.model tx_not d_inverter(rise_delay=1p fall_delay=1p)
.model tx_and d_and(rise_delay=1p fall_delay=1p)
.model tx_or d_or(rise_delay=1p fall_delay=1p)
.model tx_xor d_xor(rise_delay=1p fall_delay=1p)
.model tx_xnor d_xnor(rise_delay=1p fall_delay=1p)
.model tx_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model tx_seed d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1)
.model tx_unknown d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=2)
* 800 mVppd into 100 ohm behind the 50 ohm legs of tx_bench, 60 ps edges
.model tx_legs dac_bridge(out_low={common-0.4} out_high={common+0.4} out_undef={common} input_load=1e-15
+ t_rise=60p t_fall=60p)
.ends tx_prbs
