# Enable and power-up: the output overshoots its final value

The attenuator must come out of mute, or up from power-up, with its output
rising from mute to the asked-for level and never passing more than 0.5 dB
over its final value. The testbench `enable` (schematic cells, extracted
core) measures this with a 1 GHz tone at -15 dBm through the 50 ohm source.
It writes one run for power-up at Vc = 1.0 V with en tied to the supply
(both ramp over 1 us), and one for en rising with the supply up at
Vc = 0.55 V from the muted operating point. The enable time runs from en
crossing half the supply, or the supply reaching 90 %, to the output staying
within 0.2 dB of its final value. The excess is the largest rise of the
output over its final value from that point on. Both are read in 20 ns
windows, and a run whose output still moves at its end gives no figure.

The design as it stands misses the excess row by a wide margin:

| corner | event | enable time | excess |
|---|---|---|---|
| tt | power-up, Vc = 1.0 V | 1.12 us | 11.9 dB |
| tt | en, Vc = 0.55 V | 1.89 us | 6.8 dB |
| ss_cold | power-up, Vc = 1.0 V | 1.50 us | 12.2 dB |
| ss_cold | en, Vc = 0.55 V | 2.16 us | 5.4 dB |
| ss_hot | power-up, Vc = 1.0 V | 1.57 us | 11.5 dB |
| ss_hot | en, Vc = 0.55 V | 2.19 us | 6.2 dB |
| ff_cold | power-up, Vc = 1.0 V | 0.79 us | 9.8 dB |
| ff_cold | en, Vc = 0.55 V | 1.64 us | 6.1 dB |
| ff_hot | power-up, Vc = 1.0 V | 0.83 us | 11.0 dB |
| ff_hot | en, Vc = 0.55 V | 1.70 us | 6.1 dB |

These come from `signoff sim` of the `enable` testbench on the current
schematics. At ss_hot the output still moved 0.07 dB over the last 0.5 us
of the first version of the testbench (3.8 us from power-up, 3.3 us from
en), so both runs were made longer (5 and 4.5 us) and the ss_hot figures
are from the longer one. The crossed corners were not run, because no
circuit change came out of this work.

## Cause

After en rises the sequence is the same at every corner, only slower at ss:

- For about 0.6 us nothing moves while the NMOS reference nb charges.
- OTA_lin is biased from nb at once, but I_rep comes from the PMOS mirror
  gate pr, which holds about 9 pF and is charged by 5.6 uA, so I_rep arrives
  about 1 us later. Until then the replica drop is below d_ref and OTA_lin
  sits at its lower rail.
- When I_rep arrives the replica is off, and rep (3.8 pF of OTA_lin's input
  pair) charges to 0.75 V or more. OTA_lin's output device pulls g_lin up
  before its first stage can respond, and g_lin overshoots to 1.6 V against
  0.9 V final until the replica discharges rep.
- The matching replica's bridge slices follow g_lin, so OTA_mat lowers g_mat
  at the same moment (0.8 V against 0.97 V final). The bridge conducts more
  and the shunt less, both in the direction that raises the output.

At power-up the shunt clamp lets go as soon as en_i is high, long before
OTA_mat is biased, so the shunt is off while the bridge starts. In
addition, en_i is high early in the ramp, so MPE0 never holds pr at the
supply. pr lags vdd, the I_rep mirror leaks into the off replica and rep
sits near the supply when OTA_lin wakes.

## What holding the clamps does

Keeping MC_br and MC_sh on for a fixed time after en_i does not remove the
overshoot:

- No clamp reaches segment A's gate (tapa follows g_lin through R_offa).
  With g_br clamped the linearity loop regulates through segment A's half
  of the replica alone and drives g_lin higher still.
- With segment A near 40 ohm and the shunt fully on, the output at
  Vc = 1.0 V is 4.5 dB over final, so the shunt cannot mute a conducting
  bridge. A run with both clamps held for the whole run still rose 5.3 dB
  over final when I_rep arrived, and MC_sh (1/0.5 um) held g_sh at only
  1.3 to 1.4 V against OTA_mat sinking through R_soff.
- Releasing g_br after the loop has settled this way lets segment B snap on
  while g_lin is still high (2.2 dB over final at tt, power-up).

## Trial in the bias cell, not kept

We tried two self-timed parts in the bias cell, both counting from the
arrival of I_rep, because that arrival moves from 0.6 to 2.4 us after en
across the corners:

- A soft start of OTA_lin. iblin passed through a series device (1/1 um)
  whose gate was charged from a 1/4 um copy of the I_rep mirror into
  0.2 pF, so OTA_lin had no tail until I_rep flowed.
- A shunt hold. A PMOS (8/0.15 um) held g_sh at vdd until a second, slower
  ramp (0.39 pF) let it go.

With these, `enable` read:

| corner | power-up time | power-up excess | en time | en excess |
|---|---|---|---|---|
| tt | 1.71 us | 0.64 dB | 2.62 us | 0.05 dB |
| ss_cold | 1.96 us | 1.83 dB | 2.87 us | 0.23 dB |
| ff_cold | 1.14 us | 0.12 dB | 2.09 us | 0.09 dB |
| ff_hot | 1.63 us | 0.11 dB | 2.60 us | 0.01 dB |
| ss_hot | no final value by the end of the run | | | |

`main` read 0.415 dB at tt and 0.495 dB at ss_cold with the trial, but
3.05 dB at ss_hot, where I_rep arrives about 2.4 us after the supply and
the loops had not settled at the 3 us reading. The trial was taken out, and
the circuits are unchanged. A spike about 30 ns wide also remained when
OTA_lin's tail opened, because rep still started high.

## Fast start, not kept

A third trial kept the second one's soft start and shunt hold and added a
start-up path that sets the whole bias going at once, sensed from the
mirrors rather than timed:

- A start node (su) is lifted by a long PMOS (0.42/20 um) when en rises and
  drops once I_rep, I_m and nb all carry current, sensed by a series pair of
  small copies of the pr and pm mirrors into a diode, copied four times in
  series with a device on nb. While su is high, three 0.42/2 um NMOS pull pr
  and pm down and lift nb.
- With the pull-up at L = 8 um, su never released at ss_hot and ff_cold.
  At L = 20 um it ends at 18 to 62 mV at every corner, and I_rep arrives
  1.2 us after the supply at ss_hot instead of 2.4 us.
- A variant replaced the soft start by a clamp that takes all of I_rep
  (20/0.5 um NMOS on irep) and lets it go along a 0.2 pF ramp.

| version | corner | power-up excess | en excess | `main` |
|---|---|---|---|---|
| fast start, soft start, shunt hold | ss_hot | 3.94 dB | 1.50 dB | 0.454 dB |
| same | ss_cold | 3.01 dB | 0.38 dB | |
| fast start, I_rep clamp, shunt hold | ss_hot | 0.83 dB | 0.42 dB | |
| same | ss_cold | 5.20 dB | 0.18 dB | |
| same, soft start device removed | ss_hot | 0.80 dB | 1.02 dB | |

The fast start cures `main` at ss_hot (0.454 dB against the second trial's
3.05 dB), but no version held the excess under 0.5 dB at both slow
corners, so this trial was taken out as well and the circuits are as they
were. Two causes remain:

- OTA_lin's output pull-up, a threefold copy of its bias, is biased the
  moment the bias arrives, before the first stage can hold g_lin. At
  ss_cold power-up g_lin jumps to 1.2 V against 0.89 V final, OTA_mat
  follows the matching replica down to 0.16 V for about 100 ns, and the
  output spikes 5.2 dB hot. Holding rep low does not stop it.
- g_mat still climbs from about 1.0 to 1.19 V between 1.2 and 2.3 us at
  ss_hot, after the shunt hold has let go, which leaves 0.8 dB.

## Where it stands

The three trials are recorded above, and none is in the circuit. `enable`
reads 9.8 to 12.2 dB of excess at power-up and 5.4 to 6.8 dB at en rising
on the present circuits, and the row stays open. The next trial should
keep the fast start, hold OTA_lin's output stage (or its gate) until the
first stage is biased, and keep the shunt hold until g_mat has settled.

All runs above use the schematic cells with the extracted core. The
testbench takes 50 ps steps (20 a period) to keep one corner under 10 minutes.
The figures compare the output with its own final value, so the integration
error of the coarser step cancels.
