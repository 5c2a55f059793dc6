# Well trim attempts

The stretch row asks the trimmed well to improve SFDR by at least 6 dB over the same switch with its
well at vdd, at tt. With the pair as built (34 um NMOS, 4 um PMOS) the trimmed well loses 1.1 dB
(78.7 dB at code 7 against 79.8 dB with the well at vdd, sfdr bench at tt), because the largest spur
is the image from the bootstrap's alternating gate drive (doc/sfdr_breakdown.md), which the well does
not reach. The only way for the well to matter is a PMOS that carries more of the pair's conductance,
so both attempts below widen the PMOS and keep the NMOS, the taps and the on-resistance budget.

Every figure comes from the schematic. The tt figures are sfdr-bench runs with the pair resized by
scripts/sfdr_breakdown.py (sizing runs `wnN_wpP`, `wnN_wpP_codeC` and `wnN_wpP_well_vdd`). The
trimmed and tied runs at code 7 are the same two decks that the well_gain bench runs, so their
difference is the well_gain figure. Neither attempt met the row at tt, so neither was run at the
other corners, and neither size was committed.

## Today's pair

| Corner | Code | SFDR (dB) | Spur bin | Forward bias (V) |
|---|---|---|---|---|
| tt | 7 | 78.7 | 7 | 0.087 |
| ss_cold | 7 | 74.7 | 55 | 0.079 |
| ss_hot | 7 | 73.5 | 7 | 0.072 |
| ff_hot | 7 | 89.9 | 7 | 0.093 |

These are the sfdr bench with the stand-in SAR starting at 2.1 ns (commit 4e7ec96). The 69.7 dB
quoted for ss_cold in the README comes from commit 36c4f7b, before the sequencer's clock load was
added to the awake benches, and the bench as it stood before 4e7ec96 read 66.8 dB there
(doc/design_failures.md). The worst corner today is ss_hot at 73.5 dB, and ss_cold is good to about
2 dB (doc/sfdr_breakdown.md).

## Attempt 1: 16 um PMOS

Sizes: NMOS 34 um (10 fingers), PMOS 16 um (8 fingers), taps unchanged (0.56 to 0.91 V at tt).
The PMOS only lowers the pair's on-resistance, so the 65 ohm budget at ss_hot 1.08 V holds.

| Run at tt | SFDR (dB) | Spur bin | Image (dBc) | HD3 (dBc) |
|---|---|---|---|---|
| code 3 (0.71 V) | 75.0 | 43 | -79.0 | -75.0 |
| code 5 (0.81 V) | 74.8 | 43 | -79.6 | -74.8 |
| code 7 (0.905 V) | 75.5 | 43 | -79.4 | -75.5 |
| well at vdd | 74.0 | 43 | -77.7 | -74.0 |

The wider PMOS brings HD3 up to -75 dBc, and lowering the well by 0.2 V does not straighten it,
because the body effect moves the PMOS threshold by 50 to 80 mV over the whole tap range. The best
code at tt is 7, and well_gain is +1.6 dB.

Attempt 1 misses the row at tt (+1.6 dB against the row's 6 dB) and loses 3.2 dB of SFDR
there, so it was not carried to the other corners.

## Attempt 2: 32 um PMOS

Sizes: NMOS 34 um (10 fingers), PMOS 32 um (16 fingers), taps unchanged.

| Run at tt | SFDR (dB) | Spur bin | Image (dBc) | HD3 (dBc) |
|---|---|---|---|---|
| code 3 (0.71 V) | 71.0 | 43 | -82.7 | -71.0 |
| well at vdd | 68.9 | 43 | -79.7 | -68.9 |

HD3 grows with the PMOS, and the trim's gain stays near 2 dB (+2.1 dB at code 3). At 71.0 dB the
best tt figure already lies below today's worst corner, so this attempt was not carried to the other
corners.

## Result

No attempt meets the stretch row. The best gain is +2.1 dB (attempt 2, code 3 against the well at
vdd, at tt), at a tt SFDR of 71.0 dB, and the best SFDR with a positive gain is attempt 1's 75.5 dB
(+1.6 dB). Today's pair stays, with its trimmed well 1.1 dB below the well at vdd.

A third attempt was not made, because the two ways left to it are closed. Lower taps would forward
bias the PMOS junctions: the plates reach 0.92 V after the stand-in SAR, and at the two lowest codes
(0.57 and 0.61 V at tt) the plates stand 0.31 to 0.36 V above the well, past the 0.3 V limit. A
still wider PMOS raises HD3 faster than the well can correct it. The row needs a fix of the
bootstrap's alternating gate drive first, after which HD3 and the PMOS's share could be traded again.
