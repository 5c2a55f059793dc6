bluewell_sampler noise: track-mode noise held on the arrays, an estimate from .noise

* The sampled noise equals the track-mode noise across the arrays integrated over
* all frequencies, so .noise in the track state gives the kT/C figure. ngspice has
* no periodic noise analysis, so this is an estimate.

.include trim_codes.sp
.include ../spice/bluewell_sampler.spice
.option sparse

* BOOTSTRAP GATE LEVEL IN TRACK
* Gate above the input by the bootstrap's measured track level, as a fraction of vdd.
.param boost=0.9

* BLOCKS IN THE TRACK STATE
xbias vdd 0 ibias 0 ibias_well ibias_cm bias_gen
xwell vdd 0 ibias_well trim2 trim1 trim0 vdd well vref_cm well_bias
xcm vdd 0 ibias_cm vref_cm 0 vcm cm_buffer
xcore vdd 0 in_p in_n gate_p gate_n 0 vdd vcm well sample_p sample_n common_p common_n core
vgate_p gate_p in_p {boost*vdd}
vgate_n gate_n in_n {boost*vdd}
vvdd vdd 0 {vdd}
ibias 0 ibias 20u
vtrim2 trim2 0 {trim2*vdd}
vtrim1 trim1 0 {trim1*vdd}
vtrim0 trim0 0 {trim0*vdd}

* SOURCES, 50 OHM PER SIDE
vsource_p source_p 0 dc 0.6 ac 1
vsource_n source_n 0 dc 0.6
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* HELD DIFFERENCE
* Measurement only: (sample_p - common_p) - (sample_n - common_n).
eheld_p held_half 0 sample_p common_p 1
eheld_n held held_half common_n sample_n 1

.control
set num_threads=1
noise v(held) vsource_p dec 20 1k 1T
setplot noise2
let noise_v = onoise_total
let snr_db = 10*log10(0.08/(noise_v*noise_v))
let noise_uv = noise_v*1e6
echo "noise_uv = $&noise_uv"
echo "snr_db = $&snr_db"
.endc
.end
