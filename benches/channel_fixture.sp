* channel fixture: clock, trim and input resistors

.include trim_codes.sp
.include ../spice/bluewell_sampler.spice

* CLOCK, 50 OHM, 60 PS EDGES
vclock clock_source 0 pulse(0 {vdd} {t_clock} 60p 60p {period/2-60p} {period})
rclock clock_source clk 50

* BIAS AND TRIM
vtrim2 trim2 0 {trim2*vdd}
vtrim1 trim1 0 {trim1*vdd}
vtrim0 trim0 0 {trim0*vdd}

* INPUT, 50 OHM PER SIDE
rsource_p source_p in_p 50
rsource_n source_n in_n 50


