# The tone only where it is read

The four whole-circuit transients (`main`, `step_up`, `step_down` and
`enable`) read attenuation at the operating level from a -15 dBm tone at
1 GHz. A tone forces the solver to about 45 ps steps, so each testbench now
switches it on only ahead of and over its readings, and the solver takes
long steps elsewhere. The tone is a B source in the testbench fixture
(`benches/tone.spice`), 0.11247 V peak behind 50 ohm times a PWL gate
`tone_on` with 2 ns edges. The integration settings are those of the
transient convergence note: reltol 1e-5, truncation-error control with a
2 ns maximum step (`benches/tran.spice`), and the figure code resamples each
reading window onto an even grid before its least-squares fit.

## Leads and readings

Every reading has a lead of 0.4 us: the tone is fully on at least 0.4 us
before the window that the figure is read from. In the convergence runs,
which start from the operating point, the reading 60 to 100 ns after the
tone starts already agrees with the steady one within 0.002 dB, so the lead
is conservative at the converged settings. The lead of 0.4 us was kept
because the RF hold changes the slow gate nodes.

| testbench | tone on (us) | readings (us) | lead |
|---|---|---|---|
| `main` | 2.58 to 3.0, 4.08 to 4.5, 5.58 to 6.0 | last 20 ns of the plateaus at 0.19, 0.55 and 0.91 V (3.0, 4.5, 6.0) | 0.4 us before each |
| `step_up` | 0.08 to the end (2.2) | before the step at 0.5, 1 us after it, final 0.5 us | 0.4 us before the first; on from there |
| `step_down` | 0.08 to 1.5, 2.56 to the end (3.5) | before the step at 0.5, 1 us after it, final 0.5 us | 0.4 us before the first and before the final span |
| `enable`, power-up at Vc = 1.0 V | 0.5 to the end (4.0) | from the supply at 90 % (0.9) to the end | 0.4 us before the event |
| `enable`, en rising at Vc = 0.55 V | 0.05 to the end (4.7) | from en rising (0.45) to the end | 0.4 us before the event |

Both control steps moved from 0.1 to 0.5 us to make room for the lead. The
landed benches read the level before the step 60 to 100 ns after the tone
started, and `enable` read en rising 50 ns after it. The tone in `step_up`
stays on from its first reading to the end, because the gaps between the
readings are shorter than a lead, and in `step_down` it is off from 1 us
after the step to 0.42 us before the final span. `step_down` still covers
the first 0.5 us after the step, which the RF hold work reads for the glitch.
The en-rising run of `enable` ends 4.25 us after en rises, against 4.95 us
before, because at ss_hot the converged output moves by 0.035 dB over the
0.5 us that end 3.75 us after en and by 0.007 dB over those that end 4 us
after it.

## Stillness in the run

Every gated reading (each plateau of `main`, the level before each control
step, and the final value of the control steps and of both `enable` runs) is
read again 0.1 us earlier in the same gate. The figure code fails when the
two differ by more than 0.01 dB, or when the tone's amplitude at the source
differs by more than 0.1 % between the two windows (a window on a gate edge
or in a gap). Each bench prints the larger difference as `still_db`. In the
runs at the five corners below it reads at most STILL.

## Against the tone on throughout

Each testbench was rerun with its gate held at 1, at the same settings, at
the five corners (`make records` on commit RECORDCOMMIT, extracted core).
The table gives the largest change of each figure over the five corners
(the rerun less the gated run).

THROUGHOUT

## CPU time

The estimate before the change took the cost of a microsecond of tone
from a 0.8 us run at tt (0.5 us without the tone, then 0.3 us with it) at
reltol 1e-4 and trtol 0.2, about 130 s a microsecond of tone and 1 s per
0.1 us without it, against 111 s a microsecond at the landed fixed 20 ps
step. The tolerance finally chosen (reltol 1e-5 at the default trtol) costs
about the same.

| testbench | landed, CPU s at tt | microseconds of tone, landed and gated | estimate, CPU s | measured, CPU s |
|---|---|---|---|---|
| `main` | 841 | 6.0, 1.26 | 165 | CPUMAIN |
| `step_up` | 210 | 1.8, 2.12 | 275 | CPUUP |
| `step_down` | 409 | 3.1, 2.34 | 305 | CPUDOWN |
| `enable` | 596 | 9.0 at 50 ps, 8.15 | 1060 | CPUENABLE |
| all four | 2056 | | 1805 | CPUALL |

The landed column comes from `signoff sim` of commit ef02f34 at tt, one
bench at a time beside other work. The measured column and the ratio below
come from one run of `benches/cpu_time.sh` (`make records`), which runs both
trees' four benches at tt at the same time on the same machine.

CPUTABLE

The four transients take CPURATIO of their landed CPU time, against the two
thirds aimed at. `main` falls to a fifth, but `step_up` and `enable` cost
more than before. Their readings cover most of their length, so the tone
stays on, and a microsecond of tone at the converged tolerance costs about
what it cost at the fixed 20 ps step, where `enable` had run at 50 ps. The
leads were not shortened to make up the difference. A netlist of the core
with each device's fingers merged reads the same within 0.002 dB and runs
the transients in under half the time (merged fingers note), but the
configuration simulates one netlist of the core for every testbench, and
`mismatch` must keep one instance a finger.
