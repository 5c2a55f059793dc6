* bluewell_sampler channel

.subckt bluewell_sampler vdd vss in_p in_n clk ibias pd trim2 trim1 trim0 ready sample_p sample_n common_p common_n
xsequencer clk_gated pd track_enable well_enable bottom_release ready vdd vss wake_sequencer
xanalog vdd vss in_p in_n clk ibias pd trim2 trim1 trim0 track_enable well_enable bottom_release clk_gated
+ sample_p sample_n common_p common_n sampler_analog
.ends bluewell_sampler

.subckt sampler_analog vdd vss in_p in_n clk ibias pd trim2 trim1 trim0 track_enable well_enable bottom_release clk_gated
+ sample_p sample_n common_p common_n

* CLOCK
xclock vdd vss clk pd track_enable bottom_release clk_gated track track_b bottom hold clock_gen

* BIAS
xbias vdd vss ibias pd ibias_well ibias_cm bias_gen
xwell vdd vss ibias_well pd trim2 trim1 trim0 well_enable well vref_cm well_bias
xcm vdd vss ibias_cm vref_cm pd vcm cm_buffer

* SAMPLING
xboot_p vdd vss in_p track track_b hold gate_p bootstrap
xboot_n vdd vss in_n track track_b hold gate_n bootstrap
xcore vdd vss in_p in_n gate_p gate_n track_b bottom vcm well sample_p sample_n common_p common_n core

* ROUTING BETWEEN BLOCKS
* Estimated from the floorplan: clock_gen sits beside the core, the bootstraps
* flank it, and the bias blocks share one column.
xwire_track track vss cparasitic c=15f
xwire_track_b track_b vss cparasitic c=25f
xwire_hold hold vss cparasitic c=15f
xwire_bottom bottom vss cparasitic c=25f
xwire_vcm vcm vss cparasitic c=20f
xwire_well well vss cparasitic c=20f
xwire_vref vref_cm vss cparasitic c=10f
.ends sampler_analog
