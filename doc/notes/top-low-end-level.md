# Top level: the low end at the operating level

The 3.5 dB row at Vc = 0.1 V is judged small-signal by `sparam`, but the
step testbenches carry the -15 dBm tone of the IIP3 rows, and there the
attenuation at 0.1 V reads 0.2 to 0.25 dB higher. On commit a9e4d70
`step_down` ended at 3.51 dB at ss_hot, over the project's own 3.3 dB row at
the operating level.

## Where the level dependence comes from

We ran the whole circuit at ss_hot and Vc = 0.1 V for 0.8 us from its
operating point with the tone at -15 dBm and at -35 dBm (branch low-end,
OTA_lin with M6 at 12 um, extracted core). The attenuation over the last
20 ns was 3.376 dB and 3.126 dB. The mean levels of the loop nodes over the
last 100 ns hardly moved:

| node | -35 dBm | -15 dBm |
|---|---|---|
| g_lin | 1206.67 mV | 1206.38 mV |
| g_br | 1186.97 mV | 1187.27 mV |
| g_mat | 739.55 mV | 739.55 mV |
| g_sh | 718.37 mV | 719.76 mV |
| rep | 2.471 mV | 2.470 mV |
| mrep | 25.204 mV | 25.202 mV |

Both loops hold their replicas, so the 0.25 dB is in the RF devices
themselves, which the replicas copy only at DC. The RF devices are in the
core and are not changed here.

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
