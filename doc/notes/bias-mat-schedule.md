# OTA_mat bias from the schedule pair's other branch

OTA_mat's bias used to be formed by subtraction. The bias cell sank a fixed
20 uA from ibmat (MN3) and gave back three times the schedule node z through
a PMOS copy (MNZ2, MPZ, MPZO). At Vc = 0.1 V that copy carried about 15 uA
of supply current only to cancel most of MN3, and the power row was met at
0.988 mW at tt, with about 1 % to spare.

We now build the rising part from the branch of the schedule pair that went
to vss. MP9, on the fixed 0.32 V side, carries the part of the 2.2 uA tail
that MP8 does not, so its current rises from about 40 nA at Vc = 0.1 V to the
whole tail above about 0.45 V. It feeds a diode (MNY) that MNYO copies three
times into ibmat, on top of a fixed 8.9 uA from MN3, which went from eighteen
units to eight. MNE2 holds y at vss while disabled. MNZ2, MPZ and MPZO are
removed.

Operating point and power at tt, `power` testbench and a DC probe of the
mirror currents:

| Vc | OTA_mat bias, before | after | power, before | after |
|---|---|---|---|---|
| 0.1 V | 9.4 uA | 9.0 uA | 0.988 mW | 0.954 mW |
| 0.55 V | 15.2 uA | 15.4 uA | 0.950 mW | 0.943 mW |
| 1.0 V | 19.3 uA | 15.6 uA | 0.907 mW | 0.832 mW |

MN7 still empties z above about 0.6 V for OTA_lin, but its current no longer
reaches OTA_mat. The amplifier therefore stops rising at 0.45 V and runs
about 4 uA less at Vc = 1.0 V, where the step up lands. `step_up` at ss_hot
went from 0.022 to 0.045 dB. A copy ratio of 4 would give about 17.8 uA at
the top, but it raised the power at Vc = 0.55 V to 0.986 mW, so the ratio
stays at 3.

The low end is now set by one mirror instead of a difference of two, which
also removes the threefold sensitivity to mirror error there. Over the five
locked corners the loop margins moved by less than a degree and the settling
rows stayed within 0.07 dB:

| figure | worst of five corners | corner |
|---|---|---|
| `loop_lin` phase margin | 62.0 deg | ff_hot |
| `loop_mat` phase margin | 65.3 deg | ff_cold |
| `loop_vti` phase margin | 78.8 deg | ff_cold |
| `step_up` | 0.045 dB | ss_hot |
| `step_down` | 0.067 dB | tt |
