* wake sequencer clock load on clk_gated

* One flip-flop clock pin: the flop's first clock inverter has the sizes of sg13g2_inv_1, and
* its output drives 4.1 um of gate, about two inv_1 inputs. That load sets the Miller charge
* of the pin, and with one inv_1 alone the hold phase came 20 ps late at tt.
.subckt flop_clock_pin clk vdd vss
xfirst clock_b clk vdd vss sg13g2_inv_1
xsecond clock clock_b vdd vss sg13g2_inv_1
xthird clock_other clock_b vdd vss sg13g2_inv_1
.ends flop_clock_pin

* TWELVE FLIP-FLOPS
.subckt sequencer_clock_load clk_gated vdd vss
xclock_pin0 clk_gated vdd vss flop_clock_pin
xclock_pin1 clk_gated vdd vss flop_clock_pin
xclock_pin2 clk_gated vdd vss flop_clock_pin
xclock_pin3 clk_gated vdd vss flop_clock_pin
xclock_pin4 clk_gated vdd vss flop_clock_pin
xclock_pin5 clk_gated vdd vss flop_clock_pin
xclock_pin6 clk_gated vdd vss flop_clock_pin
xclock_pin7 clk_gated vdd vss flop_clock_pin
xclock_pin8 clk_gated vdd vss flop_clock_pin
xclock_pin9 clk_gated vdd vss flop_clock_pin
xclock_pin10 clk_gated vdd vss flop_clock_pin
xclock_pin11 clk_gated vdd vss flop_clock_pin
.ends sequencer_clock_load

xsequencer_load clk_gated vdd 0 sequencer_clock_load
