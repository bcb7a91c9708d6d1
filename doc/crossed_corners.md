# Crossed corners

The locked corners move transistors, poly and capacitors together (slow
with high poly, fast with low poly). We also ran the short testbenches where
transistors and poly part ways, at supply and temperature ends that the
specification's ranges allow. The crossings are kept in CI as their own
configuration, `signoff/sesvat_cross.toml`, with the testbenches `devices`,
`sparam`, `loop_lin`, `loop_mat` and `loop_vti` and the project's own rows
on them. The locked corners stay as they are in `signoff/sesvat.toml`.

| corner | process | supply | temperature | res and cap |
|---|---|---|---|---|
| ss_cold_lowres | ss | 1.7 V | -40 C | low |
| ss_hot_lowres | ss | 1.7 V | 85 C | low |
| ff_cold_highres | ff | 1.9 V | -40 C | high |
| ff_hot_highres | ff | 1.9 V | 85 C | high |
| ff_hot_lowvdd_lowres | ff | 1.7 V | 85 C | low |
| ff_hot_lowvdd_highres | ff | 1.7 V | 85 C | high |
| sf_cold, sf_hot | sf | 1.7 V | -40 C, 85 C | typical |
| fs_cold, fs_hot | fs | 1.7 V | -40 C, 85 C | typical |
| tt_cold, tt_hot | tt | 1.8 V | -40 C, 85 C | typical |

The rows are the linearity replica's drop over its overdrive at Vc = 1.0 V
(at most 1/3, as the specification asks), the headroom of the ideal-loop
bridge gate at Vc = 0.1 V below the supply (at least 0.2 V, the swing that
OTA_lin keeps its gain over), attenuation at Vc = 0.1 and 1.0 V, the law
from Vc = 0.19 to 0.91 V, S11 to 2 GHz, and the phase margin of the three
loops, each with the limit of the matching locked row.

## First cut

`signoff run signoff/sesvat_cross.toml` on the first cut (commit a35cd9e,
schematic with estimated wire loads and 5 um arms) failed at two crossings:

- ss_hot_lowres: the bridge gate needed 1.64 V at Vc = 0.1 V, 61 mV under
  the 1.7 V supply, so OTA_lin left its gain region (63 dB in `loop_lin`).
  OTA_mat ran into its rail at one control setting, where `loop_mat` read a
  loop gain of -1.3 dB at its lowest frequency (no value in the table).
- ff_cold_highres: the replica drop was 0.345 of its overdrive.

Both come from one bridge width serving both ends of the control range (see
the design review, case 19).

| corner | drop ratio | headroom (V) | att 0.1 V (dB) | att 1.0 V (dB) | law (dB) | S11 (dB) | PM lin (deg) | PM mat (deg) | PM V-to-I (deg) |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold_highres | 0.345 | 0.795 | 3.05 | 14.51 | 0.24 | -22.4 | 76.6 | 79.2 | 81.3 |
| ff_hot_highres | 0.287 | 0.728 | 3.22 | 14.61 | 0.15 | -19.9 | 71.8 | 81.2 | 85.3 |
| ff_hot_lowvdd_highres | 0.287 | 0.528 | 3.23 | 14.59 | 0.16 | -19.9 | 71.7 | 81.0 | 85.1 |
| ff_hot_lowvdd_lowres | 0.215 | 0.314 | 3.25 | 14.45 | 0.27 | -23.8 | 65.7 | 71.8 | 84.2 |
| fs_cold | 0.275 | 0.435 | 3.15 | 14.91 | 0.29 | -23.0 | 73.4 | 73.5 | 81.0 |
| fs_hot | 0.219 | 0.286 | 3.33 | 14.59 | 0.17 | -22.7 | 68.9 | 76.2 | 85.3 |
| sf_cold | 0.279 | 0.521 | 3.01 | 14.42 | 0.34 | -23.8 | 71.1 | 72.9 | 80.8 |
| sf_hot | 0.224 | 0.388 | 3.18 | 14.46 | 0.29 | -23.1 | 68.0 | 76.0 | 85.3 |
| ss_cold_lowres | 0.231 | 0.331 | 3.17 | 14.86 | 0.27 | -19.8 | 66.8 | 66.3 | 80.8 |
| ss_hot_lowres | 0.179 | 0.061 | 3.36 | 14.46 | 0.15 | -23.1 | 64.0 | no value | 85.5 |
| tt_cold | 0.277 | 0.578 | 3.08 | 14.66 | 0.12 | -23.4 | 72.4 | 73.2 | 80.9 |
| tt_hot | 0.221 | 0.438 | 3.23 | 14.61 | 0.13 | -22.8 | 68.4 | 76.2 | 85.3 |

## Resized bridge and shunt

Segment A went to 8 fingers of 2.75 um (22 um), segment B to 16 fingers
(44 um) and the shunt to 48 fingers (132 um), with the replicas scaled to
match. The same configuration with the five locked corners added, run on
commit 69dbe8c (schematic, the same wire loads and 5 um arms), met every
row at all 17 corners. The tightest figures are the drop ratio at
ff_cold_highres (0.308), the linearity loop margin at ss_hot_lowres
(58.9 degrees, Vc = 1.0 V) and the matching loop margin at ss_cold_lowres
(64.3 degrees, Vc = 0.1 V).

| corner | drop ratio | headroom (V) | att 0.1 V (dB) | att 1.0 V (dB) | law (dB) | S11 (dB) | PM lin (deg) | PM mat (deg) | PM V-to-I (deg) |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 0.237 | 0.785 | 3.08 | 14.54 | 0.21 | -20.2 | 66.1 | 65.5 | 78.8 |
| ff_cold_highres | 0.308 | 0.878 | 3.06 | 14.39 | 0.36 | -21.8 | 74.1 | 76.9 | 81.2 |
| ff_hot | 0.197 | 0.681 | 3.23 | 14.47 | 0.26 | -22.8 | 62.0 | 70.6 | 84.3 |
| ff_hot_highres | 0.255 | 0.829 | 3.23 | 14.55 | 0.20 | -19.7 | 67.5 | 80.4 | 85.2 |
| ff_hot_lowvdd_highres | 0.255 | 0.629 | 3.24 | 14.53 | 0.22 | -19.7 | 67.5 | 80.3 | 85.1 |
| ff_hot_lowvdd_lowres | 0.197 | 0.481 | 3.25 | 14.41 | 0.31 | -22.8 | 62.0 | 70.4 | 84.2 |
| fs_cold | 0.247 | 0.544 | 3.15 | 14.86 | 0.25 | -22.0 | 68.7 | 71.5 | 81.0 |
| fs_hot | 0.200 | 0.449 | 3.32 | 14.59 | 0.16 | -21.7 | 63.9 | 75.0 | 85.3 |
| sf_cold | 0.254 | 0.627 | 3.02 | 14.31 | 0.43 | -22.9 | 68.1 | 71.0 | 80.7 |
| sf_hot | 0.206 | 0.540 | 3.17 | 14.41 | 0.33 | -22.3 | 64.0 | 74.8 | 85.2 |
| ss_cold | 0.268 | 0.588 | 3.15 | 14.72 | 0.14 | -21.5 | 70.3 | 75.9 | 82.8 |
| ss_cold_lowres | 0.211 | 0.474 | 3.17 | 14.82 | 0.25 | -19.7 | 63.0 | 64.3 | 80.8 |
| ss_hot | 0.212 | 0.513 | 3.29 | 14.78 | 0.18 | -19.8 | 65.6 | 78.4 | 86.2 |
| ss_hot_lowres | 0.170 | 0.316 | 3.31 | 14.59 | 0.12 | -22.0 | 58.9 | 69.4 | 85.5 |
| tt | 0.217 | 0.637 | 3.15 | 14.62 | 0.13 | -22.3 | 64.7 | 73.9 | 84.3 |
| tt_cold | 0.250 | 0.686 | 3.08 | 14.59 | 0.17 | -22.4 | 68.5 | 71.3 | 80.9 |
| tt_hot | 0.203 | 0.595 | 3.23 | 14.58 | 0.16 | -22.0 | 64.0 | 75.0 | 85.3 |

## Drawn core

With the core drawn and simulated from its extraction (the arms and
replica resistors built from one unit whose end contacts the netlist
carries), and OTA_mat's new bias, `signoff run signoff/sesvat_cross.toml` on
commit b84df0a met every row at every crossing. The other cells are
schematic with estimated wire loads. The run of `.ci/run` on commit
e85803c, after the shunt's slice was gathered into one device, gave the
same worst figures to the third digit.

| corner | drop ratio | headroom (V) | att 0.1 V (dB) | att 1.0 V (dB) | law (dB) | S11 (dB) | PM lin (deg) | PM mat (deg) | PM V-to-I (deg) |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold_highres | 0.307 | 0.882 | 3.06 | 14.45 | 0.30 | -21.2 | 76.3 | 75.1 | 81.3 |
| ff_hot_highres | 0.255 | 0.834 | 3.22 | 14.60 | 0.16 | -19.0 | 71.0 | 79.3 | 85.2 |
| ff_hot_lowvdd_highres | 0.255 | 0.634 | 3.23 | 14.59 | 0.17 | -19.0 | 70.9 | 79.1 | 85.1 |
| ff_hot_lowvdd_lowres | 0.197 | 0.486 | 3.31 | 14.71 | 0.13 | -22.1 | 65.0 | 70.3 | 84.2 |
| fs_cold | 0.248 | 0.536 | 3.11 | 14.63 | 0.12 | -21.2 | 73.1 | 70.2 | 81.0 |
| fs_hot | 0.201 | 0.440 | 3.29 | 14.58 | 0.17 | -20.8 | 68.1 | 74.3 | 85.3 |
| sf_cold | 0.253 | 0.635 | 3.06 | 14.55 | 0.21 | -22.4 | 70.7 | 69.7 | 80.8 |
| sf_hot | 0.206 | 0.549 | 3.20 | 14.61 | 0.14 | -21.8 | 67.0 | 74.2 | 85.2 |
| ss_cold_lowres | 0.211 | 0.469 | 3.21 | 14.88 | 0.31 | -18.8 | 66.4 | 64.1 | 80.8 |
| ss_hot_lowres | 0.170 | 0.310 | 3.36 | 14.76 | 0.20 | -21.3 | 62.9 | 69.6 | 85.5 |
| tt_cold | 0.250 | 0.686 | 3.08 | 14.59 | 0.17 | -21.7 | 72.0 | 70.0 | 80.9 |
| tt_hot | 0.203 | 0.595 | 3.23 | 14.63 | 0.13 | -21.3 | 67.5 | 74.4 | 85.3 |

## Bias cell

The bias cell has no testbench of its own. Its shortest whole-circuit
testbench is `power`, which reads the supply power at Vc = 0.1, 0.55 and
1.0 V after each loop has settled, so a mirror or schedule that fails shows
there. We ran it once at every crossing, outside CI, with `signoff sim` of
a copy of the crossing configuration that adds the bench, on commit
b84df0a (extracted core, other cells schematic). Every bias branch came up
and the figures follow the reference current, which rises about 13 % with
low poly. The power row binds at tt alone.

| corner | Vc = 0.1 V | Vc = 0.55 V | Vc = 1.0 V |
|---|---|---|---|
| ss_cold_lowres | 1.091 mW | 1.078 mW | 0.966 mW |
| ss_hot_lowres | 0.972 mW | 0.963 mW | 0.842 mW |
| ff_cold_highres | 0.929 mW | 0.917 mW | 0.814 mW |
| ff_hot_highres | 0.829 mW | 0.815 mW | 0.713 mW |
| ff_hot_lowvdd_lowres | 0.970 mW | 0.956 mW | 0.840 mW |
| ff_hot_lowvdd_highres | 0.736 mW | 0.724 mW | 0.634 mW |
| sf_cold | 0.943 mW | 0.927 mW | 0.821 mW |
| sf_hot | 0.843 mW | 0.826 mW | 0.725 mW |
| fs_cold | 0.960 mW | 0.951 mW | 0.858 mW |
| fs_hot | 0.856 mW | 0.850 mW | 0.749 mW |
| tt_cold | 1.013 mW | 1.001 mW | 0.893 mW |
| tt_hot | 0.903 mW | 0.892 mW | 0.780 mW |

## Larger OTA_lin pair and load

OTA_lin grew for offset (pair 336/1.75 um, load 20/3.75 um, Miller
capacitor 0.97 pF, M6 10.5 um), so we ran `signoff run
signoff/sesvat_cross.toml` once more, outside CI, on commit d002c7a
(extracted core, other cells schematic). Every row is met at
every crossing. The bias cell did not change, so the power runs of the
previous section stand.

Attenuation at Vc = 0.1 V falls by 0.12 to 0.34 dB, since OTA_lin's input
error there is now slightly negative. The linearity loop's margin falls by
3.1 to 4.1 degrees and the V-to-I's by 2.0 to 3.3 degrees. The tightest
figure is the linearity loop's margin at ss_hot_lowres (59.3 degrees).

| corner | drop ratio | headroom (V) | att 0.1 V (dB) | att 1.0 V (dB) | law (dB) | S11 (dB) | PM lin (deg) | PM mat (deg) | PM V-to-I (deg) |
|---|---|---|---|---|---|---|---|---|---|
| ff_cold_highres | 0.307 | 0.882 | 2.94 | 14.44 | 0.32 | -21.1 | 72.3 | 76.0 | 78.2 |
| ff_hot_highres | 0.255 | 0.834 | 3.01 | 14.57 | 0.20 | -19.0 | 67.9 | 79.7 | 83.2 |
| ff_hot_lowvdd_highres | 0.255 | 0.634 | 3.00 | 14.56 | 0.20 | -19.0 | 67.8 | 79.5 | 83.1 |
| ff_hot_lowvdd_lowres | 0.197 | 0.486 | 3.03 | 14.68 | 0.16 | -21.9 | 61.5 | 70.7 | 82.0 |
| fs_cold | 0.248 | 0.536 | 2.96 | 14.61 | 0.20 | -21.0 | 69.0 | 70.9 | 77.8 |
| fs_hot | 0.201 | 0.440 | 2.95 | 14.54 | 0.25 | -20.5 | 64.6 | 74.7 | 83.2 |
| sf_cold | 0.253 | 0.635 | 2.94 | 14.53 | 0.25 | -22.2 | 66.8 | 70.5 | 77.5 |
| sf_hot | 0.206 | 0.549 | 2.98 | 14.58 | 0.23 | -21.7 | 63.8 | 74.5 | 83.1 |
| ss_cold_lowres | 0.211 | 0.469 | 3.06 | 14.86 | 0.26 | -18.8 | 62.3 | 64.7 | 77.6 |
| ss_hot_lowres | 0.170 | 0.310 | 3.05 | 14.73 | 0.13 | -21.0 | 59.3 | 69.8 | 83.4 |
| tt_cold | 0.250 | 0.686 | 2.95 | 14.57 | 0.22 | -21.6 | 68.0 | 70.8 | 77.7 |
| tt_hot | 0.203 | 0.595 | 2.98 | 14.59 | 0.23 | -21.1 | 64.1 | 74.8 | 83.2 |

The step testbenches, which carry the tone, were not run at the crossings.
At ss_hot_lowres the small-signal figure at 0.1 V (3.05 dB) is the highest
of the crossings, so with the 0.2 to 0.25 dB that the tone adds at the
locked corners it would sit near the 3.3 dB of the rows at the operating
level.

## Replica against the RF path, resistance extraction

With the replica Kelvin-sensed, we ran the core's resistance testbench
(`core_rc`) once at the twelve crossings, outside CI, on commit c86271c
with `signoff sim` and a scratch configuration that holds the crossings
and this testbench. Both own rows (at most 2 %) are met at every crossing.
The figures are the worst over Vc = 0.1, 0.55 and 1.0 V.

| corner | linearity replica over N against R1 (%) | matching replica against 8 x RF (%) |
|---|---|---|
| ff_cold_highres | 0.32 | 1.19 |
| ff_hot_highres | 0.32 | 1.10 |
| ff_hot_lowvdd_highres | 0.32 | 1.10 |
| ff_hot_lowvdd_lowres | 0.29 | 1.42 |
| fs_cold | 0.29 | 1.37 |
| fs_hot | 0.31 | 1.26 |
| sf_cold | 0.29 | 1.37 |
| sf_hot | 0.31 | 1.26 |
| ss_cold_lowres | 0.26 | 1.57 |
| ss_hot_lowres | 0.30 | 1.36 |
| tt_cold | 0.29 | 1.37 |
| tt_hot | 0.31 | 1.26 |

The matching replica reads 1.0 to 1.6 % above the RF bridged-T at every
corner, highest where the poly is low, as it does at the locked corners.

## Step testbenches with the tone

`step_up` and `step_down` carry the -15 dBm tone of the two-tone rows, so
they read the own rows at the operating level. We ran them once at the four
crossings where those rows have least room, outside CI, on commit c86271c
with a scratch configuration that holds the crossings and both testbenches.
Both rows are met at all four, with little room at ff_cold_highres.

| corner | 0.1 V, worse of both (dB) | 1.0 V, worse of both (dB) | settling up (dB) | settling down (dB) |
|---|---|---|---|---|
| ss_cold_lowres | 3.296 | 14.692 | 0.002 | 0.049 |
| ss_hot_lowres | 3.274 | 14.476 | 0.021 | 0.022 |
| ff_cold_highres | 3.297 | 14.146 | 0.001 | 0.116 |
| ff_hot_lowvdd_lowres | 3.270 | 14.438 | 0.006 | 0.051 |

The other eight crossings were not run with these testbenches.
