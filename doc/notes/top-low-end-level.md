# Top level: the low end at the operating level

The 3.5 dB row at Vc = 0.1 V is judged small-signal by `sparam`, but the
step testbenches carry the -15 dBm tone of the IIP3 rows, and there the
attenuation at 0.1 V reads 0.2 to 0.25 dB higher. On commit a9e4d70
`step_down` ended at 3.51 dB at ss_hot, over the project's own 3.3 dB row at
the operating level.

## Where the level dependence comes from

We ran the whole circuit at ss_hot and Vc = 0.1 V for 0.8 us from its
operating point with the tone at -15 dBm and at -35 dBm (commit d002c7a, the
OTA_lin change, extracted core). The attenuation over the last 20 ns was
3.271 dB and 3.018 dB. The mean levels of the loop nodes over the last
100 ns hardly moved:

| node | -35 dBm | -15 dBm |
|---|---|---|
| g_lin | 1231.55 mV | 1231.30 mV |
| g_br | 1211.50 mV | 1211.78 mV |
| g_mat | 736.15 mV | 736.16 mV |
| g_sh | 714.97 mV | 716.40 mV |
| rep | 2.371 mV | 2.371 mV |
| mrep | 25.204 mV | 25.202 mV |

Both loops hold their replicas, so the 0.25 dB is in the RF devices, which
the replicas copy only at DC. The 1 GHz phasors at rf_in, the arms' midpoint
and rf_out, taken with 50 ohm arms, give the bridge the same 26.3 ohm at
both levels. The shunt falls from 127 to 103 ohm (real part) with 39 mV of
swing at the midpoint, against 4 mV at -35 dBm. The level dependence is
therefore the shunt's alone, as the plan suspected. At Vc = 0.1 V the shunt
runs at its smallest overdrive, and its conductance rises with the swing.
The shunt is in the core, and nothing in OTA_lin or the bias cell changes
its overdrive, so it was not reduced here. More overdrive for the shunt at the low end
is where a fix would have to start.

## What we changed

- OTA_lin's systematic input error at 0.1 V was +31 to +177 uV, which raised
  attenuation by up to 0.19 dB at ff_hot. It is now -60 to -124 uV, which
  lowers it by about 0.1 dB instead (see the OTA notes on offset).
- We did not add an offset on d_ref. A sink that pulls d_ref down works
  against a node at 2.5 mV, where an NMOS is in deep triode and acts as a
  resistor to vss. That changes the divider ratio, so it moves every control
  setting by the same share rather than the low end alone. A current that
  raises the replica side of the comparison through a small resistor in the
  rep sense line would give the right sign with a PMOS source.

## Results

Settled attenuation with the -15 dBm tone, the worse of `step_up` and
`step_down` at each end, against the small-signal figure of `sparam`. The
a9e4d70 columns come from a whole sign-off run of that commit made here, the
new ones from runs of commit d002c7a (extracted core, other cells
schematic).

| corner | 0.1 V tone, a9e4d70 | 0.1 V tone, now | 0.1 V small-signal, now | 1.0 V tone, a9e4d70 | 1.0 V tone, now |
|---|---|---|---|---|---|
| tt | 3.40 dB | 3.22 dB | 2.97 dB | 14.31 dB | 14.29 dB |
| ss_cold | 3.36 dB | 3.23 dB | 2.98 dB | 14.23 dB | 14.22 dB |
| ss_hot | 3.51 dB | 3.27 dB | 3.01 dB | 14.24 dB | 14.20 dB |
| ff_cold | 3.40 dB | 3.27 dB | 3.01 dB | 14.60 dB | 14.60 dB |
| ff_hot | 3.51 dB | 3.26 dB | 3.04 dB | 14.48 dB | 14.45 dB |

The rows at the operating level (at most 3.3 dB at 0.1 V, at least 14.1 dB
at 1.0 V) are met at every corner, with 0.03 dB to spare at ff_cold and
ss_hot. That is thin, and the level dependence itself is untouched.

The negative input error also lowers attenuation at 0.91 V slightly, where
`main` already reads below the law. Its worst error rose from 0.42 to
0.44 dB at tt, 0.49 to 0.52 dB at ss_cold and 0.45 to 0.49 dB at ss_hot
(same runs). The law row of `sparam` reads 0.15 to 0.22 dB at the five
corners.

## At converged settings

Most of the level dependence above was the solver's error at the RF gates,
not the shunt (transient convergence note). At reltol 1e-5 the whole
circuit reads 3.028 dB at -15 dBm against 2.995 dB at -35 dBm at tt,
3.019 against 3.007 dB at ss_cold and 3.077 against 3.038 dB at ss_hot
(convergence runs on commit ef02f34, extracted core). The shunt's real
part still falls with the swing, but the attenuation at Vc = 0.1 V moves
by only 0.01 to 0.04 dB, so the shunt keeps its overdrive. The tone rows
at 0.1 V read 3.02 to 3.10 dB in the gated control steps at the five
corners (tone gating note).
