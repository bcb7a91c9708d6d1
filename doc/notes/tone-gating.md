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
runs at the five corners below it reads at most 0.0035 dB (`main` at
ff_hot).

The first clean-clone CI run of the gated benches (commit 2185dfe) failed
`main` at ff_cold on the source check: 0.14 % between the windows that end
at 2.9 and 3.0 us. The check took the source's amplitude from the resampled
points, and linear interpolation lowers a tone by a share that depends on
the solver's step, which there was 90 ps in one window and 108 ps in the
other. The source is a pure tone wherever it is fully on, so the check now
fits it on the solver's own points, which give its amplitude exactly. The
attenuation itself is still read from resampled points, where the loss is
the same for the source and the output.

## Against the tone on throughout

Each testbench was rerun with its gate held at 1, at the same settings, at
the five corners (`make records` on commit bc4368f, extracted core).
The table gives the largest change of each figure over the five corners
(the rerun less the gated run).

| testbench | figure | largest change, dB or us (corner) |
|---|---|---|
| `enable` | enable_time_us | +0.0000 (ff_cold) |
| `enable` | excess_db | -0.0003 (tt) |
| `main` | att_vc019_db | -0.0003 (ss_hot) |
| `main` | att_vc055_db | +0.0025 (ss_cold) |
| `main` | att_vc091_db | +0.0008 (ss_hot) |
| `main` | att_err_db | -0.0008 (ss_hot) |
| `step_down` | att_before_db | -0.0008 (ss_cold) |
| `step_down` | att_after_db | +0.0001 (ff_cold) |
| `step_down` | att_final_db | +0.0020 (ff_cold) |
| `step_down` | drift_db | +0.0003 (ss_cold) |
| `step_down` | settle_db | +0.0020 (ff_cold) |
| `step_up` | att_before_db | -0.0002 (ss_cold) |
| `step_up` | att_after_db | +0.0004 (ff_cold) |
| `step_up` | att_final_db | -0.0003 (tt) |
| `step_up` | drift_db | -0.0006 (ss_hot) |
| `step_up` | settle_db | +0.0005 (ff_cold) |

Every figure agrees within 0.0025 dB, against 0.01 dB allowed, and the
enable times agree to the 10 ns of the read-out's window step.

## CPU time

The estimate before the change took the cost of a microsecond of tone
from a 0.8 us run at tt (0.5 us without the tone, then 0.3 us with it) at
reltol 1e-4 and trtol 0.2, about 130 s a microsecond of tone and 1 s per
0.1 us without it, against 111 s a microsecond at the landed fixed 20 ps
step. The tolerance finally chosen (reltol 1e-5 at the default trtol) costs
about the same.

| testbench | microseconds of tone, landed and gated | estimate, CPU s | landed, CPU s | gated, CPU s |
|---|---|---|---|---|
| `main` | 6.0, 1.26 | 165 | 838 | 172 |
| `step_up` | 1.8, 2.12 | 275 | 266 | 256 |
| `step_down` | 3.1, 2.34 | 305 | 463 | 303 |
| `enable` | 9.0 at 50 ps, 8.15 | 1060 | 546 | 871 |
| all four | | 1805 | 2112 | 1601 |

The last two columns come from one run of `benches/cpu_time.sh` (in
`make records`) at tt on an 8-core machine, which ran the four testbenches
of commit ef02f34 and of commit 2185dfe at the same time, each timed around
its `signoff sim` (user and system time of ngspice and the figure code).
The machine was shared with a clean-clone CI run and other record runs, so
the times are higher than on an idle machine, by the same share for both.

The four transients take 0.76 of their landed CPU time, against the two
thirds aimed at. `main` falls to a fifth and `step_down` by a third, but
`step_up` costs about what it did and `enable` more than half as much again.
Their readings cover most of their length, so the tone stays on, and a microsecond of tone at the converged tolerance costs about
what it cost at the fixed 20 ps step, where `enable` had run at 50 ps. The
leads were not shortened to make up the difference. A netlist of the core
with each device's fingers merged reads the same within 0.002 dB and runs
the transients in under half the time (merged fingers note), but the
configuration simulates one netlist of the core for every testbench, and
`mismatch` must keep one instance a finger.

## At a tenth of the tolerance

Each testbench was rerun at a tenth of every solver tolerance (reltol 1e-6,
vntol 1e-7, abstol 1e-13, chgtol 1e-15) at tt and the corner that binds it
(`make records`, commit bc4368f). The table gives the largest change of
each figure.

| testbench | corners | largest change |
|---|---|---|
| `main` | tt, ss_cold | 0.0037 dB (att_vc055_db, tt) |
| `step_up` | tt, ss_hot | 0.0027 dB (att_after_db, tt), settle_db 0.0003 dB |
| `step_down` | tt, ss_cold | 0.0023 dB (att_before_db, tt), settle_db 0.0001 dB |
| `enable`, power-up | tt, ss_hot | 0.0014 dB (excess, tt), time unchanged |
| `enable`, en rising | tt, ss_hot | 5.28 dB (excess, tt: 7.36 dB against 2.08 dB), time unchanged |

Every figure but one holds within 0.004 dB. The excess at en rising at tt
is not converged. For 0.9 us after en rises the two runs agree, and from
1.7 us on both settle to the same final value, but in between the loops
start up along different paths. At the chosen setting the output dips to
3.4 dB 1.5 us after en. At a tenth of the tolerance it stays near 24 dB
until 1.3 us after en and then dips to 8.7 dB. At ss_hot the two
settings agree within 0.0001 dB. The start-up order of the loops after a
mute is therefore sensitive to the solver, and its excess can only be read
as an order of magnitude until the RF hold replaces that sequence. The
row's figure is the worse of the two events, which at every corner is the
power-up at 10 to 12.5 dB, and that reading is converged. A run at a
hundredth of the tolerance was not made.

## Figures that moved

The figures of the clean-clone CI run of commit 116b763 against those of
c86271c (fixed 20 ps step, default tolerance, tone on throughout), as the
README gives them. Every figure that moved by more than 0.02 dB is listed.
The AC and DC figures (attenuation, law and S11 from `sparam`, loop margins,
mismatch, power, model, replica drop) did not move.

| figure | c86271c, tt | 116b763, tt | c86271c, worst | 116b763, worst |
|---|---|---|---|---|
| `main` law error | 0.43 dB | 0.25 dB | 0.50 dB (ss_cold) | 0.29 dB (ss_cold) |
| attenuation at 0.1 V, -15 dBm, both control steps | 3.26 dB | 3.03 dB | 3.30 dB (ss_cold) | 3.10 dB (ff_hot) |
| attenuation at 1.0 V, -15 dBm, both control steps | 14.31 dB | 14.51 dB | 14.22 dB (ss_hot) | 14.45 dB (ss_cold) |
| settling after the step up | 0.009 dB | 0.009 dB | 0.044 dB (ss_hot) | 0.055 dB (ss_hot) |
| settling after the step down | 0.106 dB | 0.097 dB | 0.133 dB (ss_cold) | 0.121 dB (ss_cold) |
| IIP3 at 0.1 V | +13.6 dBm | +13.7 dBm | +13.0 dBm (ff_hot) | +13.1 dBm (ff_hot) |
| IIP3 at 0.55 V | +12.8 dBm | +12.7 dBm | +10.8 dBm (ss_hot) | +10.8 dBm (ss_hot) |
| IIP3 at 1.0 V | +7.9 dBm | +7.9 dBm | +6.7 dBm (ss_hot) | +6.6 dBm (ss_hot) |
| excess at power-up or en rising | 12.2 dB | 12.3 dB | 12.4 dB (ss_cold) | 12.5 dB (ss_cold) |

The attenuation readings moved by the solver's former error at the RF gates
(transient convergence note), and the level before each control step is now
read after a 0.4 us lead rather than 60 to 100 ns after the tone started.
The settling figures moved because the level they are taken against moved.
The two-tone figures moved with their tighter tolerance, by up to 0.1 dB.
No row crossed its limit, and the tone rows at 0.1 V now have 0.2 dB of
room.
