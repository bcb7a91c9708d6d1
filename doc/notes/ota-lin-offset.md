# OTA_lin: offset at the low end and what it costs in margin

At Vc = 0.1 V the linearity replica drops 2.5 mV, so 100 uV at OTA_lin's
input moves R1 by 4 % and attenuation by about 0.11 dB. On commit a9e4d70
the input pair (288/1.5 um, 432 um2 a side) gave an estimated 0.40 mV of
input offset sigma and the NMOS load (16/3 um, 48 um2) 0.31 mV, because the
load runs at a gm of 0.46 times the pair's at Vc = 0.1 V. Both estimates use
the threshold coefficients of the kit's mismatch model (pfet_01v8
5.86 mV·um, nfet_01v8 3.36 mV·um). The attenuation sigma at 0.1 V was
0.44 to 0.45 dB.

Both devices sit next to a pole of the linearity loop at Vc = 1.0 V, where
the loop crosses over at 6 to 25 MHz:

- The load's gate capacitance sets the mirror pole (gm3 over both gates),
  about 90 MHz at tt with the old load.
- The pair's gate capacitance (1.9 pF on rep at tt) sets the rep pole with
  the replica's output resistance of about 1.3·N·R1.

## Trials

Each trial changed OTA_lin alone and was judged on the `loop_lin` deck at the
corner, with the extracted core and the other cells schematic (branch
low-end, before the first commit of this work). Margins are at Vc = 1.0 V,
where every trial had its worst.

| trial | margin, tt | margin, worst corner | outcome |
|---|---|---|---|
| a9e4d70 | 69.2 deg | 65.1 deg (ff_hot) | reference |
| load 32/8 um (256 um2) | 54.4 deg | 50.5 deg (ff_hot) | mirror pole near 25 MHz |
| load 16/6 um (96 um2) | 61.0 deg | 57.0 deg (ff_hot) | also +1.16 mV of systematic error at ff_hot until M6 is resized |
| pair 384/2 um (768 um2) | 61.5 deg | 57.5 deg (ff_cold) | rep pole |
| pair 384/2 um, load 24/4.5 um, Rz about 13 kohm | | 67.1 deg (ff_hot) | gain margin 1.6 dB at ff_cold |
| fixed OTA_lin tail 5.6 uA instead of 10 uA | 65.7 deg | 62.0 deg (ff_hot) | output and mirror poles fall with the current |

A larger nulling resistor buys phase at the crossover, but the gain above the
Miller zero flattens at about gm1·Rz·β (see the note on the nulling resistor),
so the gain margin at ff_cold falls from 12 dB to under 2 dB before the phase
margin has been restored. A lower tail at the high end lowers gm6 and gm3 as
well as gm1, so it loses margin rather than gaining it.

## Choice

- Input pair 336/1.75 um (588 um2 a side, 0.34 mV).
- Load 20/3.75 um (75 um2, 0.25 mV at the input), at the same gate-source
  voltage as before, so the pair keeps its headroom at ss_cold.
- Miller capacitor 22 x 22 um (0.97 pF) against 20 x 20 um, which restores
  the margin that the larger pair and load take, with Rz unchanged. The gain
  margin at Vc = 1.0 V stays at 12 dB or more at every corner.
- M6 at 10.5 um, narrower than equal gate-source voltage asks (see the note
  on systematic offset).

The estimated offset sigma falls from 0.50 to 0.42 mV. The price is the loop
crossover at Vc = 0.1 V, 22 to 27 % lower (0.57 MHz against 0.75 MHz at tt),
which the settling rows can afford.

A sigma of 0.3 dB at Vc = 0.1 V would need about 0.3 mV of input offset,
that is a pair of about 1200 um2 a side. Its capacitance on rep would put the
rep pole near 50 MHz at Vc = 1.0 V, and we found no compensation of this
amplifier that keeps 55 degrees with it.
