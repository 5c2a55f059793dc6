bluewell_sampler sleep: operating points in power-down, clock held low and then high

* A node that floats asleep settles through leakage over far longer than any transient can
* afford, so its long-sleep level is taken from operating points.
.param period=4n
.param t_clock=0
.csparam supply={vdd}

.include channel_fixture.sp
.include sar_stress.sp

* ANALOG PART, WAKE SEQUENCER HELD IN RESET
* pd resets the sequencer, so its four outputs sit low. Its latches are left out because a
* reset latch only adds bistable nodes for the operating point to resolve.
.include sequencer_clock_load.sp
xdut vdd 0 in_p in_n clk ibias pd trim2 trim1 trim0 track_enable well_enable bottom_release clk_gated
+ sample_p sample_n common_p common_n sampler_analog
vtrack_enable track_enable 0 0
vwell_enable well_enable 0 0
vbottom_release bottom_release 0 0

* ASLEEP, SUPPLY UP
vvdd vdd 0 {vdd}
vpd pd 0 {vdd}
ibias 0 ibias 20u

* INPUT AT BOTH ENDS OF ITS RANGE, -0.4 V AS THE CHANNEL BENCH SLEEPS
vsource_p source_p 0 0.4
vsource_n source_n 0 0.8

.control
set num_threads=1
listing > netlist.txt
listing e > netlist_flat.txt

* CLOCK HELD LOW
shell PYTHONPATH=$ROOT python3 -m bluewell.junctions clock_low op
source junctions_clock_low.cmd

* CLOCK HELD HIGH
alter @vclock[pulse] = [ $&supply $&supply 0 60p 60p 2n 4n ]
shell PYTHONPATH=$ROOT python3 -m bluewell.junctions clock_high op
source junctions_clock_high.cmd
.endc
.end
