* awake channel fixture: the analog part with the wake sequencer's outputs driven from the bench

.include channel_fixture.sp
.include sequencer_clock_load.sp

xdut vdd 0 in_p in_n clk ibias pd trim2 trim1 trim0 track_enable well_enable bottom_release clk_gated
+ sample_p sample_n common_p common_n sampler_analog

* WAKE STEPS
* Each output rises in the clock cycle in which the sequencer raises it, counted from the
* first rising clk edge after pd falls. The sequencer's own flops take 0.75 to 0.8 ns at tt,
* which at ss would come before clk_late rises and cut the first track phase, so the bench
* waits 1.5 ns, inside the clock's high phase at every corner.
.param t_first_edge = {t_clock + (floor((t_wake - t_clock)/period) + 1)*period}
.param wake_delay = 1.5n
.param wake_edge = 200p
.param t_track_enable = {t_first_edge + 15*period + wake_delay}
.param t_well_enable = {t_first_edge + 31*period + wake_delay}
.param t_ready = {t_first_edge + 71*period + wake_delay}
vtrack_enable track_enable_source 0 pwl(0 0 {t_track_enable} 0 {t_track_enable+wake_edge} {vdd})
vwell_enable well_enable_source 0 pwl(0 0 {t_well_enable} 0 {t_well_enable+wake_edge} {vdd})
vbottom_release bottom_release_source 0 pwl(0 0 {t_ready} 0 {t_ready+wake_edge} {vdd})
vready ready_source 0 pwl(0 0 {t_ready} 0 {t_ready+wake_edge} {vdd})
rtrack_enable track_enable_source track_enable 1k
rwell_enable well_enable_source well_enable 1k
rbottom_release bottom_release_source bottom_release 1k
rready ready_source ready 1k
