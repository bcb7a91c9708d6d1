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

Each trial made one change to a9e4d70, in OTA_lin or, in the last row, in
the bias cell, and was judged on the `loop_lin` deck at the corner with the
extracted core and the other cells schematic. Not every trial ran at every
corner. Margins are at Vc = 1.0 V, where every trial had its worst.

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
crossover at Vc = 0.1 V, 25 to 35 % lower (0.53 MHz against 0.75 MHz at tt),
which the settling rows can afford.

A sigma of 0.3 dB at Vc = 0.1 V asks for about 0.3 mV of input offset, for
example a pair of about 1000 um2 a side with a load of 200 um2. That puts the
rep pole near 60 MHz and the mirror pole near 20 MHz at Vc = 1.0 V, and the
trials above show that this amplifier cannot keep 55 degrees with either.

## Results

Before is a whole sign-off run of a9e4d70 made here, after the runs of
commit d002c7a (the OTA_lin change). Sigma is over the 30 fixed-seed samples at each corner.

| corner | sigma 0.1 V | sigma 0.55 V | linearity margin | V-to-I margin | settling, step down |
|---|---|---|---|---|---|
| tt | 0.44 to 0.38 dB | 0.35 to 0.34 dB | 69.2 to 65.5 deg | 84.3 to 81.9 deg | 0.065 to 0.082 dB |
| ss_cold | 0.44 to 0.38 dB | 0.39 to 0.39 dB | 74.3 to 70.4 deg | 82.8 to 79.9 deg | 0.060 to 0.113 dB |
| ss_hot | 0.45 to 0.39 dB | 0.33 to 0.32 dB | 68.9 to 65.8 deg | 86.3 to 84.3 deg | 0.066 to 0.003 dB |
| ff_cold | 0.45 to 0.39 dB | 0.40 to 0.39 dB | 68.3 to 64.2 deg | 78.8 to 75.4 deg | 0.014 to 0.033 dB |
| ff_hot | 0.44 to 0.38 dB | 0.33 to 0.32 dB | 65.1 to 61.5 deg | 84.3 to 82.1 deg | 0.054 to 0.057 dB |

The sigma at 0.1 V misses the 0.3 dB that the project's stretch row asks,
and 6 of the 30 samples still exceed 3.5 dB small-signal at every corner,
against 9 to 13 before. The step down at ss_cold settles to 0.113 dB,
against 0.060 dB before, in line with the lower crossover at 0.1 V.
