# Core: linearity replica drop ratio at Vc = 1.0 V

The specification wants the replica drop (25 mV at Vc = 1.0 V) below a third
of the bridge overdrive at every corner. With one 52 um bridge it is not met.
The width is set by gate drive at Vc = 0.1 V at ff_hot and ss_hot, and at
Vc = 1.0 V the same device then runs 25 to 60 mV above its extrapolated
threshold. Fast cold silicon and low poly make it worst.

The known fix is a two-segment bridge. Segment A carries R1 alone near full
attenuation. Segment B is in parallel with a gate lower by I_off·R_shift, which
grows with Vc, so it conducts at low attenuation and is off near Vc = 1.0 V.
Both replicas take halves and eighths of each segment at the matching taps.
A trial with A and B at 8 fingers of 3.25 um each, R_shift = 120 kohm and a
32 finger shunt meets the ratio at every corner with the same law error.

| corner | drop ratio, one segment | drop ratio, two segments | IIP3 at Vc = 1.0 V, one / two |
|---|---|---|---|
| tt | 0.58 | 0.24 | 5.8 / 7.6 dBm |
| ss_cold | 0.77 | 0.30 | 4.2 / 7.5 dBm |
| ss_hot | 0.51 | 0.23 | 4.3 / 6.6 dBm |
| ff_cold | 0.92 | 0.26 | 5.1 / 9.4 dBm |
| ff_hot | 0.41 | 0.21 | 6.6 / 7.8 dBm |

The drop ratios are from the `devices` bench, and IIP3 is from a two-tone
development testbench with ideal loops. The two-segment version puts about
130 kohm between g_lin and the gate of the B half of the linearity replica,
so that gate lags g_lin above roughly 60 MHz. The linearity loop's phase
margin must be checked before it is adopted.
