# Channel model

bluewell/model.py computes the held samples of one channel from the tracking equation of the
switch pair, with every parameter taken from block simulations of the same corner. It gives the
records that are too long for the transistors: the single-channel SNDR over 8192 samples and four
channels interleaved. The model bench (bluewell/model_bench.py) runs the block simulations through
signoff's header and netlist, with the core extracted, writes the parameters to
model_parameters.json in its run folder, reads them back and prints the figures. Nothing is cached
or shared with another bench.

## Equations

Each side is a source of 50 ohm, the switch pair and the plate. Over the track phase before each
sampling instant

    C(v) dv/dt = (vs(t) - v) / (Rs + R(v, Vgs(t)))

is integrated (RK4, 5 ps steps) from the plate level that the SAR left behind after the sample
before. The held difference is then

    held = (v_p - v_n) + e(held),    e = a0 + a1 x + a2 x^2 + a3 x^3

and each channel of an interleaved set scales and shifts it by its own gain and offset. Noise and
jitter are added only to the long records.

| Term | Model | Parameter source |
|---|---|---|
| R(v, Vgs) | NMOS and PMOS in parallel, 1/R interpolated in a table of 31 input levels by 51 gate drives | switch deck: DC sweeps of the core at +-50 uA into the plate, well and vcm at the channel's levels |
| Vgs(t) | mean rise over the track phase times a final value a + b (v - 0.6) | track deck: gate_p - in_p and gate_n - in_n of the awake channel |
| gate alternation | a and b fitted apart after the SAR's 0.4 V and 0.8 V references | track deck, 17 samples at five DC levels |
| plate start | a + b (previous sample - 0.6), after each reference | track deck, plate at the track phase's rise |
| C(v) | plate capacitance with both switches open, at 13 levels | switch deck, AC at 111.3 MHz |
| e(x) | charge injection and bottom-plate sharing: held less input at DC, less the tracking model's own residual | track deck |
| kT/C noise | held difference noise, Gaussian | the noise deck (.noise in the track state, an estimate) |
| jitter | each node's noise on the bottom phase's path over its slew, in quadrature, Gaussian | clock_noise deck (.noise in the state before the fall, slews from a transient; an estimate) |
| gain and offset spread | each channel's gain and offset against the four's mean | channels deck: four channels of one mismatch sample at +-0.3 V DC, in mismatch runs only |

The offset spread is read with the core extracted, where the kit draws each MOS's length and width
mismatch once a finger instance, so the 10 and 16 fingers of the sampling and bottom-plate switches
average their draws; on the schematic, which the specification's offset row names, each switch is
one instance drawn once, and the spread, with the interleaved spurs it sets, is larger.

The image about half the clock rate (bin 7 of 128 at 57 cycles), which set SFDR on the
transistors before the bootstrap capacitor grew to 3.5 pF (doc/sfdr_breakdown.md) and in the CI
run of commit 51487c2 sets it at ss_hot only, comes out of the equation through the gate alternation: the
final Vgs differs by a few millivolts after each reference, so R alternates, and the tracking
current C dv/dt through it alternates with the samples.

## The two SAR loads

The benches load the plates with one of two stand-in SARs, and the model follows either. The
stress stand-in drives both plates alike to 0.4 V and 0.8 V in turn, which is the case above. The
converting stand-in (benches/sar_converting.sp) drives each plate to 0.6 V and then by three
successive-approximation steps of 100, 50 and 25 mV, in opposite directions on the two sides, so
that each plate ends within 25 mV of the level it held:

    r_p = 0.6 + q(x),    r_n = 0.6 - q(x),    q(x) = s1 + s2 + s3,    s_k = step_k sgn(x/2 - s1 - ... - s_(k-1))

where x is the held difference. The plate start is linear in the level r that the SAR leaves on
the plate, because r reaches it through the array's capacitive divider once the bottom switch
closes, and the final gate drive is taken as linear in the plate start. Both are therefore
interpolated between the two reference classes of the track deck at the same previous sample:

    w = (r - 0.4) / 0.4,    a(w) = (1 - w) a_0.4 + w a_0.8,    b(w) = (1 - w) b_0.4 + w b_0.8

for the plate start and for the final drive alike. The stress load has w = 0 and 1 in turn on both
sides. On the converting load w comes from the converted previous sample, which is the previous
held difference of the model itself. The first pass converts the source at the previous instant,
and each later pass converts the held samples of the pass before until the codes repeat. The held
error e(x) is the same on both loads.

## Figures

| Figure | Record |
|---|---|
| model.sfdr_db | 57 cycles in 128, 0.8 Vpp differential, no noise or jitter, as the sfdr bench |
| model.sndr_single_db | 3649 cycles in 8192, with kT/C noise and jitter, seed 20261223 |
| model.sndr_interleaved_db | four channels at 1 GS/s, 911 cycles in 8192, zero skew, gain and offset of the run's mismatch sample |

In corner runs, which have no mismatch, the four channels are equal and the interleaved figure is
the single channel's. model_check runs the sfdr bench and the model's block simulations at tt in one
command and prints the difference of the two SFDR figures, both on the stress load. well_gain
characterises the model at tt and ss_cold beside its own converting deck and prints the model's
SFDR on the converting load (model_sfdr_converting_db) and its difference from the transistors'
(model_error_converting_db, model less transistors).

## What the model leaves out

- The input node's own capacitance and the kick of the plate's charge back into it at the start
  of each track phase. The plate start carries the plate's level but not the kick's effect on the
  bootstrap, except through the measured gate alternation.
- Charge injection that depends on the signal's slope at the sampling instant. The held error is
  measured at DC only.
- Skew between channels, and any bandwidth mismatch between them: each channel of the interleaved
  record runs the same tracking equation.
- How far the converting stand-in's plate falls short of its last reference. The model starts the
  plate from the converted level, while the stand-in's switches leave it up to 74 mV short at tt
  and 177 mV short at ss_cold (drive_end_gap_mv), so the measured plate starts differ from the
  model's by 26 mV rms at tt and 42 mV rms at ss_cold.

## Results

From the CI run of commit 51487c2 (model, parameters from block simulations with the core
extracted; transistor figures from the sfdr bench at reltol 1e-4, extracted core).

| Corner | SFDR, model (dB) | SFDR, transistors (dB) | Gate alternation (mV) | SNDR, single channel (dB) |
|---|---|---|---|---|
| tt | 92.6 | 85.4 | 0.66 | 69.4 |
| ss_cold | 87.1 | 71.8 | 0.35 | 69.5 |
| ss_hot | 88.5 | 69.6 | 0.39 | 68.0 |
| ff_hot | 93.5 | 89.4 | 0.64 | 68.2 |

The largest spur of the model is HD3 (bin 43) at every corner, as on the transistors at tt and
ff_hot. At the slow corners the model reads 15 to 19 dB above the transistors: at ss_hot the
transistors' largest spur is the image in bin 7 (-69.6 dBc, -92.3 dBc in the model), and at ss_cold
it is the fifth harmonic in bin 29 (-71.8 dBc), with HD3 at -74.6 dBc against the model's
-87.1 dBc; the transistors' spurs at ss_cold are partly numerical (doc/sfdr_breakdown.md). The
agreement row model_agreement reads 1.67 dB at tt, where model_check runs the sfdr deck at reltol
1e-5 (90.9 dB, HD3 -90.9 dBc against the model's -92.6 dBc). The five mismatch samples at tt give
an interleaved SNDR of 64.9 to 68.4 dB, mean 66.3 dB, against a single-channel 69.4 dB in each;
the offset spread of the four channels, 0.045 to 0.127 mV rms, read with the core extracted (see
the table of terms above), sets the difference. The SNDR figures rest on the .noise estimates of
kT/C noise (90 uV at tt) and of jitter (153 fs at tt).

### Converting load

From the well_gain bench at tt and ss_cold in the same CI run (core extracted, the other cells on
their schematics), model and transistors in the same run.

| Corner | SFDR, model (dB) | Model's largest spur | SFDR, transistors (dB) | Transistors' largest spur | HD3, transistors (dBc) |
|---|---|---|---|---|---|
| tt | 92.4 | bin 43 (HD3) | 88.7 | bin 43 (HD3) | -88.7 |
| ss_cold | 86.8 | bin 43 (HD3) | 70.5 | bin 29 | -76.7 |

At ss_cold the model gives HD3 at -86.8 dBc against the transistors' -76.7 dBc on the converting
load, and -87.1 dBc against -74.6 dBc on the stress load (table above). The model misses 10 to
12 dB of HD3 at ss_cold on both loads, so the missing HD3 belongs to the model at the slow corner
and not to the load.
