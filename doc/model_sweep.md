# Model sweep

`make model-sweep` writes this file. For each locked corner it runs the `model`
testbench through `signoff sim`, which fits the real-number model (`model/sesvat.sv`)
to block runs of the extracted core and the schematic loops at that corner and compares
it with the same circuit at 1 GHz from Vc = 0.1 to 1.0 V (`att_err_db`, the only
figure here that involves the transistors). The model then runs in Icarus over
Vc = 0 to 1.2 V in 0.05 V steps and 10 MHz to 3 GHz, and every other figure below
comes from the model alone. Outside the loop's range the model holds the replica
drop at the limit that the DC run found.

The runs below were made from commit 4c1d867 with uncommitted changes.

## Return loss

Worst S11 from 50 MHz, with the control setting where it occurs.

| corner | to 2 GHz, 0.1 to 1.0 V | to 3 GHz, 0.1 to 1.0 V | to 3 GHz, 0 to 1.2 V | model against transistors at 1 GHz |
|---|---|---|---|---|
| tt | -21.6 dB (0.10 V) | -18.2 dB (0.10 V) | -16.5 dB (0.05 V) | 0.089 dB |
| ss_cold | -20.6 dB (0.10 V) | -17.6 dB (0.10 V) | -15.9 dB (0.00 V) | 0.097 dB |
| ss_hot | -18.8 dB (1.00 V) | -16.8 dB (0.10 V) | -15.9 dB (0.05 V) | 0.080 dB |
| ff_cold | -18.9 dB (1.00 V) | -18.2 dB (1.00 V) | -16.9 dB (0.00 V) | 0.093 dB |
| ff_hot | -22.2 dB (0.10 V) | -18.7 dB (0.10 V) | -17.3 dB (0.05 V) | 0.082 dB |

## Attenuation at 1 GHz

| Vc (V) | law (dB) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 0.0 | 0.00 | 1.69 | 1.56 | 2.00 | 1.40 | 1.85 |
| 0.1 | 3.23 | 3.16 | 3.21 | 3.23 | 3.21 | 3.22 |
| 0.2 | 5.58 | 5.55 | 5.56 | 5.61 | 5.66 | 5.64 |
| 0.3 | 7.42 | 7.41 | 7.39 | 7.47 | 7.55 | 7.52 |
| 0.4 | 8.94 | 8.94 | 8.90 | 8.99 | 9.10 | 9.05 |
| 0.5 | 10.24 | 10.23 | 10.18 | 10.28 | 10.39 | 10.34 |
| 0.6 | 11.36 | 11.35 | 11.29 | 11.40 | 11.52 | 11.46 |
| 0.7 | 12.36 | 12.33 | 12.27 | 12.38 | 12.51 | 12.44 |
| 0.8 | 13.26 | 13.22 | 13.15 | 13.26 | 13.39 | 13.32 |
| 0.9 | 14.07 | 14.01 | 13.94 | 14.05 | 14.19 | 14.12 |
| 1.0 | 14.81 | 14.74 | 14.66 | 14.78 | 14.92 | 14.84 |
| 1.1 | 15.49 | 15.41 | 15.32 | 15.44 | 15.59 | 15.50 |
| 1.2 | 16.12 | 15.99 | 15.91 | 16.03 | 16.17 | 16.08 |

## Fitted parameters

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| r_arm_ohm | 50.01 | 55.05 | 61.5 | 40.37 | 45.09 |
| div_ratio | 0.025 | 0.025 | 0.025 | 0.025 | 0.025 |
| loop_offset_mv | 0.02841 | -0.003013 | 0.02213 | 0.02193 | 0.07011 |
| rep_floor_mv | 1.3 | 1.11 | 1.477 | 1.097 | 1.44 |
| rep_ceiling_mv | 29.91 | 29.9 | 29.91 | 29.89 | 29.92 |
| i_rep_ua | 57.15 | 53.19 | 46.48 | 70.38 | 61.74 |
| r1_ohm_per_v | 218.7 | 235 | 268.9 | 177.6 | 202.5 |
| r1_offset_ohm | 1.456 | 2.496 | 1.431 | 1.559 | 0.8862 |
| match | 0.914 | 0.8952 | 0.9172 | 0.9027 | 0.93 |
| r1_series_ohm | 5.03 | 5.612 | 5.439 | 4.639 | 4.166 |
| r2_series_ohm | 0.482 | 0.5818 | 0.725 | 0.4074 | 0.5767 |
| c_port_ff | 114.8 | 119.9 | 122.4 | 106.8 | 108.8 |
| c_bridge_ff | 51.47 | 50.71 | 51.33 | 51.42 | 51.98 |
| c_mid_ff | 174.4 | 180.3 | 184.3 | 164 | 166.9 |
