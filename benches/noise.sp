bluewell_sampler noise: track-mode noise held on the arrays, an estimate from .noise

* The sampled noise equals the track-mode noise across the arrays integrated over
* all frequencies, so .noise in the track state gives the kT/C figure. ngspice has
* no periodic noise analysis, so this is an estimate.

.include trim_codes.sp
.include ../spice/bluewell_sampler.spice
.option sparse

* BLOCKS IN THE TRACK STATE
xbias vdd 0 ibias 0 ibias_well ibias_cm bias_gen
xwell vdd 0 ibias_well 0 trim2 trim1 trim0 vdd well vref_cm well_bias
xcm vdd 0 ibias_cm vref_cm 0 vcm cm_buffer
xboot_p vdd 0 in_p track track_b hold gate_p bootstrap
xboot_n vdd 0 in_n track track_b hold gate_n bootstrap
xcore vdd 0 in_p in_n gate_p gate_n track_b vdd vcm well sample_p sample_n common_p common_n core
vvdd vdd 0 {vdd}
ibias 0 ibias 20u
vtrim2 trim2 0 {trim2*vdd}
vtrim1 trim1 0 {trim1*vdd}
vtrim0 trim0 0 {trim0*vdd}

* PHASES, TRACK
vtrack track_source 0 {vdd}
vtrack_b track_b_source 0 0
vhold hold_source 0 0
rtrack track_source track 50
rtrack_b track_b_source track_b 50
rhold hold_source hold 50

* BOOTSTRAP CHARGE
* In track each Cboot floats between the input and the switch gate, so DC gives it no
* level, and leakage sets one far from a real track phase. A 1 GH inductor from a source
* at the input plus the boost that Cboot holds in track (0.81 vdd, channel bench at tt) sets each
* gate. It is open over the noise band and makes no noise, so the bootstrap's own devices act.
.param boost=0.81
vboost_p boost_p 0 {0.6+boost*vdd}
vboost_n boost_n 0 {0.6+boost*vdd}
lboost_p boost_p gate_p 1G
lboost_n boost_n gate_n 1G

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
op
let gate_boost = v(gate_p) - v(in_p)
echo "gate_boost_v = $&gate_boost"
noise v(held) vsource_p dec 20 1k 1T
setplot noise2
let noise_v = onoise_total
let snr_db = 10*log10(0.08/(noise_v*noise_v))
let noise_uv = noise_v*1e6
echo "noise_uv = $&noise_uv"
echo "snr_db = $&snr_db"
.endc
.end
