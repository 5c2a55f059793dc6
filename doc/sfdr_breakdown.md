# SFDR breakdown at 111.3 MHz

The channel samples a full-scale 111.328125 MHz input (57 cycles in 128 samples). Its SFDR
was broken down by short runs at tt and ss_cold to find what sets it, because the well trim chose its code from
the DC bow of the switch pair's R(v), which moved by 0.11 ohm over the codes and predicted HD3 near
-100 dBc. Every figure below comes from the schematic, in ngspice, with the sequencer's outputs driven
from the bench (benches/awake_fixture.sp). No run here comes from an extracted layout or the model.

## What sets SFDR

- The largest spur at both corners is bin 7, the input mirrored about half the clock rate
  (64 - 57), not a harmonic. It is -78.7 dBc at tt and about -72.5 dBc at ss_cold.
- Its cause is the stand-in SAR, which leaves the sample plates at 0.4 V and 0.8 V in turn. At
  each track start the plate's charge kicks the input node, and the bootstrap capacitor loses a
  charge that depends on that kick. The capacitor's voltage, and with it the NMOS switch's gate
  drive for the whole track phase, alternates by 2.74 mV at tt and 1.60 mV at ss_cold. The
  switch resistance alternates with it, and the tracking current C dv/dt through that resistance
  gives the image.
- At tt the numbers agree: 2.74 mV against dR/dVgs = R/(Vgs - Vt), about 58 ohm/V for 32 ohm and
  0.55 V of overdrive, is 0.16 ohm, and w C dR with 1.07 pF is -78.5 dBc against -78.7 dBc measured.
  The image is in quadrature with the input, as a resistance times dv/dt must be.
- HD3 (bin 43) comes second: -88.0 dBc at tt and -75.1 dBc at ss_cold. HD2 cancels between the
  two sides (-109 dBc at tt) although each side alone carries -58 dBc.
- The well hardly matters. With the well at vdd in place of code 7 the image is 1.1 dB lower at tt
  and 1.6 dB lower at ss_cold, and with the PMOS switches held off it is 1.6 dB lower at tt and
  4.4 dB higher at ss_cold. The bootstrap's alternation does not depend on the well (2.74 mV at
  code 7 and with the well at vdd).
- The source impedance, the bootstrap's gate lag, the junction capacitance, the sampling instant
  and the simulator's floor are each below the image at tt (tables below). At ss_cold the
  simulator's floor is not: halving the tolerances moves SFDR by 2.1 dB there.

## Bins

| Spur | Bin at 57 cycles | Bin at 3 cycles |
|---|---|---|
| fundamental | 57 | 3 |
| HD2 | 14 | 6 |
| HD3 | 43 | 9 |
| image about half the clock rate | 7 | 61 |

The image appears wherever an error alternates from one sample to the next in proportion to the
signal or its slope.

## Runs

Each run is the sfdr bench (benches/sfdr.sp) as `signoff sim` lays it in, with one named change made
by scripts/sfdr_breakdown.py. Runs marked diagnostic stand an ideal element in for a block. Their
decks carry `DIAGNOSTIC` in the title line, and their figures are not figures of the design. The
command of a run named NAME at corner C is `python3 scripts/sfdr_breakdown.py --corner C NAME`, and
the sfdr bench itself is `signoff sim signoff/bluewell_sampler.toml sfdr --corner C`.

The short runs wake in 30 cycles in place of 72 and record from cycle 36. At tt the short reference
agrees with the sfdr bench within 0.3 dB on SFDR and on the image, but HD3 differs by 3.7 dB (-84.3
against -88.0 dBc), because the well still drifts by 1.2 mV over the short record. HD3 of the short
runs is therefore approximate, and the later runs use the full settling. The short form saves only
2 CPU minutes of 15, since the record itself costs most of the run.

All runs before commit 4e7ec96 had the stand-in SAR start 1.95 ns after the clock's falling edge. At
ss_cold the bottom phase falls 1.6 ns after that edge, so the post read the held sample 45 ps after
the stand-in began to drive the plates (doc/design_failures.md). For ss_cold each
record is therefore also read 0.3 ns after the bottom fall, when the sampling switch is already off (its gate
is 0.30 V below the input) and before the stand-in acts. At tt the read falls 1.4 ns after the edge
and the two reads agree within 0.02 dB.

### tt

| Run | Change | SFDR (dB) | Spur bin | Image (dBc) | HD3 (dBc) | Gate alternation (mV) | CPU (min) |
|---|---|---|---|---|---|---|---|
| sfdr bench | none | 78.7 | 7 | -78.7 | -88.0 | 2.74 | 16 |
| floor | reltol 5e-5, maximum step 12.5 ps | 78.8 | 7 | -78.8 | -86.4 | 2.71 | 23 |
| well_vdd | core well pin on vdd | 79.8 | 7 | -79.8 | -92.7 | 2.75 | 12.7 |
| pmos_off | PMOS gates on vdd | 80.3 | 7 | -80.3 | -85.6 | 2.82 | 11.4 |
| sar_fixed | stand-in SAR drives 0.6 V (diagnostic) | 89.6 | 55 | -97.1 | -92.4 | 0.00 | 12.2 |
| short_ref | short settle | 78.9 | 7 | -78.9 | -84.3 | 2.74 | 14.8 |
| short_well_vdd | short, well on vdd | 79.4 | 7 | -79.4 | -86.2 | 2.75 | 13.9 |
| short_ideal_gate | gate = input + min(bootstrap gate - input, 0.95 V) (diagnostic) | 81.1 | 43 | -89.6 | -81.1 | 0.00 | 13.9 |
| short_source0 | 1 mohm source (diagnostic) | 77.7 | 7 | -77.7 | -84.7 | 2.76 | 12.5 |
| short_no_junction | switch pair junction areas zeroed (diagnostic) | 77.2 | 7 | -77.2 | -86.8 | 2.78 | 13.9 |
| short_pmos_off | short, PMOS gates on vdd | 79.9 | 7 | -79.9 | -87.4 | 2.82 | 12.2 |
| short_sar_fixed | short, stand-in SAR at 0.6 V (diagnostic) | 86.7 | 53 | -101.9 | -89.4 | 0.00 | 13.5 |

### ss_cold

| Run | Change | SFDR, read at +0.4 ns (dB) | SFDR, read at +0.3 ns (dB) | Spur bin | Image (dBc) | HD3 (dBc) | Gate alternation (mV) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| sfdr bench | none | 66.8 | 72.5 | 7 | -72.5 | -75.1 | 1.60 | 13 |
| well_vdd | core well pin on vdd | 67.2 | 74.1 | 7 | -74.1 | -77.8 | 1.60 | 11.9 |
| pmos_off | PMOS gates on vdd | 64.8 | 68.1 | 7 | -68.1 | -72.0 | 1.62 | 12.6 |
| tone3 | 3 cycles in 128 (5.86 MHz) | 65.3 | 80.2 | 61 | -80.2 | -88.4 | 1.60 | 11.0 |
| sar_fixed | stand-in SAR drives 0.6 V (diagnostic) | 67.9 | 71.2 | 13 | -87.7 | -87.8 | 0.00 | 10.9 |
| source0 | 1 mohm source (diagnostic) | 64.9 | 74.3 | 43 | -93.4 | -74.4 | 1.61 | 13.1 |
| ideal_gate | bootstrap buffered onto the switch gate (diagnostic, see below) | 67.0 | 73.8 | 43 | -88.1 | -73.8 | 0.00 | 10.8 |
| fast_gate | gate = (input + 0.89 V) x track / vdd (diagnostic) | 65.2 | 67.9 | 43 | -94.6 | -67.9 | 0.01 | 13.2 |
| short_ref | short settle | 67.2 | 73.5 | 7 | -73.5 | -75.7 | 1.60 | 12.4 |

Three later runs at ss_cold have the stand-in start at 2.1 ns, so their read at +0.4 ns is valid.

| Run | Change | SFDR (dB) | Spur bin | Image (dBc) | HD3 (dBc) | HD5 (dBc) | CPU (min) |
|---|---|---|---|---|---|---|---|
| sfdr_full | the sfdr bench as it stands | 74.7 | 55 | -80.4 | -75.4 | -75.6 | 13.4 |
| floor | reltol 5e-5, maximum step 12.5 ps | 72.6 | 7 | -72.6 | -73.1 | -99.2 | 14.9 |
| no_junction | switch pair junction areas zeroed (diagnostic) | 73.5 | 7 | -73.5 | -75.1 | -78.6 | 12.9 |

Image and HD3 in the ss_cold table are those of the read at +0.3 ns. The ideal_gate run at ss_cold
did not replace the gate level, because its clip of 0.95 V lies above the bootstrap's own 0.89 V at
ss_cold. It still drove the switch gate through an ideal buffer from a bootstrap loaded by a copy of
the switch, so it shows the bootstrap without the switch's gate current and without the input-node
kick reaching the bootstrap, and that alone removes the alternation.

## Mechanisms with numbers

### Alternating gate drive (the image)

The alternation is taken as the mean of (gate_p - in_p) times (-1)^k just before each bottom fall,
and equals that of the bootstrap capacitor's voltage within 0.01 mV, so it is charge lost from the
capacitor and not a lag. It is zero before each track start (-0.004 mV) and builds up between 0.1
and 0.5 ns after track rises, while the plate, which starts 169 mV above or below the input in turn,
shares its charge with the input node and the gate charges from the bootstrap capacitor.

| Corner | Alternation (mV) | Pair R at 0.6 V (ohm) | Image, 57 cycles (dBc) | Image, 3 cycles (dBc) |
|---|---|---|---|---|
| tt | 2.74 | 32.2 | -78.7 | not run |
| ss_cold | 1.60 | not measured | -72.5 | -80.2 |

At ss_cold the image falls by 7.7 dB from 57 to 3 cycles, against 25.6 dB for an error that grows
as the frequency, so about a third of it there does not depend on the slope. That part goes with the
input node's kick: a 1 mohm source removes the image at ss_cold (-93.4 dBc) but not at tt (-77.7 dBc).

### Gate tracking

A fit of (gate - input) over the last 0.6 ns of each track phase gives the level, its slope with the
input and a lag in quadrature.

| Corner | Level at 0.6 V (V) | Slope (V/V) | Lag (ps) | Gate rise to its level after track rises (ns) |
|---|---|---|---|---|
| tt | 0.977 | -0.054 | -11 (a lead) | 0.3 |
| ss_cold | 0.889 | -0.055 | +1.8 | 0.9 of 1.75 |

A lag of 11 ps moves Vgs by 1.5 mV in quadrature at full scale. That gives an error in (dv/dt)^2,
even in the input and alike on both sides, so it cancels. The slope is the bootstrap capacitor's
division with the gate's parasitic capacitance and is already part of the DC R(v).

### Junction capacitance

An AC run of the core alone with both switches off (`python3 scripts/sfdr_breakdown.py --junctions`,
diagnostic, ideal sources) gives the capacitance at each switch terminal and, by zeroing one device's
junction areas at a time, each junction's share. Values at 111.3 MHz, tt.

| Node | Junction | C at 0.4 V (fF) | C at 0.8 V (fF) | dC/dv (fF/V) |
|---|---|---|---|---|
| in_p | NMOS n+ to p-substrate | 5.63 | 5.09 | -1.35 |
| in_p | PMOS p+ to n-well, well 0.905 V (code 7) | 1.15 | 1.32 | +0.42 |
| in_p | PMOS p+ to n-well, well 0.56 V (code 0 of the old 50 mV string) | 1.29 | 1.61 | +0.80 |
| in_p | PMOS p+ to n-well, well at vdd | 1.07 | 1.19 | +0.30 |
| in_p | whole node, code 7 | 37.86 | 36.62 | -3.1 |
| sample_p | NMOS n+ to p-substrate | 6.67 | 6.04 | -1.6 |
| sample_p | PMOS p+ to n-well, code 7 | 0.57 | 0.67 | +0.25 |

The PMOS junction's slope is opposite to the NMOS junction's, and a lower well steepens it, but the
PMOS junction is a quarter of the NMOS junction at 4 um. The curvature of the whole input node is
0.05 fF over +-0.2 V, which through 50 ohm gives HD3 near -120 dBc. Zeroing the pair's junction
areas moved the image by 1.5 dB and HD3 by 2.5 dB at tt (short runs) and SFDR by 1 dB at ss_cold,
within what those runs resolve.

### Sampling instant

The bottom phase is shared by both sides. The alternating part of its fall time is 0.015 ps at tt and
0.08 ps at ss_cold, which would give an image of -100 dBc and -85 dBc at most. The rms spread of
the fall times (0.1 ps at tt, 0.8 ps at ss_cold) comes from interpolating the crossing between time
points 12 to 20 ps apart and does not reach the held sample, which is read once the plates float.

### Numerical floor

The sfdr bench at tt with reltol halved to 5e-5 and the maximum step halved to 12.5 ps moves SFDR
from 78.72 to 78.83 dB (0.12 dB), within the 1 dB allowed. `make sfdr-floor` reruns the pair and
prints both figures. The halved run took 23 CPU minutes against 16.

At ss_cold the same halving moves SFDR from 74.7 to 72.6 dB, and the spectrum changes shape: HD5
falls from -75.6 to -99.2 dBc and the image rises from -80.4 to -72.6 dBc. The spurs near -75 dBc
at ss_cold (bins 55, 43, 45, 11, 31) are therefore partly numerical, and ss_cold figures are good
to about 2 dB. The halved run agrees with the older records read at +0.3 ns (image -72.5 dBc), so
the image at ss_cold is taken as about -72.5 dBc.

## Conclusion

- SFDR at 111.3 MHz is set by the bootstrap's gate drive alternating with the plate level that the
  SAR leaves behind, not by the bow of R(v) and not by the well. A fix belongs in the bootstrap:
  the charge its capacitor loses at track start must not depend on the plate's previous level.
- The well moves SFDR by less than 2 dB at tt and ss_cold, and the well at vdd is slightly better
  than code 7 at both. The PMOS helps at ss_cold and costs a little at tt.
- A trim criterion must therefore measure the awake sampler's held samples with the stand-in SAR at
  each code (doc/trim_record.md).
