* wake sequencer clock load on clk_gated

* One flip-flop clock pin: the flop's first clock inverter has the sizes of sg13g2_inv_1,
* and its second inverter stands for the internal clock wiring behind it.
.subckt flop_clock_pin clk vdd vss
xfirst clock_b clk vdd vss sg13g2_inv_1
xsecond clock clock_b vdd vss sg13g2_inv_1
.ends flop_clock_pin

* TWELVE FLIP-FLOPS
xclock_pin0 clk_gated vdd 0 flop_clock_pin
xclock_pin1 clk_gated vdd 0 flop_clock_pin
xclock_pin2 clk_gated vdd 0 flop_clock_pin
xclock_pin3 clk_gated vdd 0 flop_clock_pin
xclock_pin4 clk_gated vdd 0 flop_clock_pin
xclock_pin5 clk_gated vdd 0 flop_clock_pin
xclock_pin6 clk_gated vdd 0 flop_clock_pin
xclock_pin7 clk_gated vdd 0 flop_clock_pin
xclock_pin8 clk_gated vdd 0 flop_clock_pin
xclock_pin9 clk_gated vdd 0 flop_clock_pin
xclock_pin10 clk_gated vdd 0 flop_clock_pin
xclock_pin11 clk_gated vdd 0 flop_clock_pin
