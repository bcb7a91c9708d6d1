# Transient convergence of the tone readings

The whole-circuit transients read the attenuation at 1 GHz from a -15 dBm
tone (0.11247 V peak behind 50 ohm), as the amplitude of the tone at rf_out
over that at src, fitted by least squares over 20 ns. Every such bench ran at
a fixed 20 ps step with ngspice's default tolerances, and its readings were
not converged: they sit 0.18 to 0.26 dB from the converged value, in
the pessimistic direction at both ends of the control range. We traced this
to the nonlinear solver's tolerance at the bridge gates, chose settings by
convergence, and checked the two-tone benches the same way.

Every figure below comes from the whole circuit with the extracted core
(capacitance extraction with resistor ends, `make layout`) and the
schematics of the other cells, at commit ef02f34, from decks that
`make converge` builds out of `signoff sim` run folders (the corner's model
includes in run.sp). Each run starts from the operating point with the
supply up, en high and the control fixed, and the tone starts 10 ns into a
0.61 us run. The steady reading is the last 20 ns; the early readings are
the windows 60 to 80 and 80 to 100 ns after the tone starts, where the step
testbenches read their first level. All runs are single-threaded, on a machine
shared with other runs, so CPU times are the useful figure.

## Cause

At a fixed step the reading depends mostly on reltol (tt, Vc = 0.91 V,
-15 dBm, steady):

| step | reltol | attenuation (dB) | gate A - tap_a (mV) | gate B - g_br (mV) | shunt gate - g_sh (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| 20 ps | 1e-3 (default, every CI bench) | 13.717 | 2.084 | 7.304 | 0.271 | 84 |
| 5 ps | 1e-3 | 13.811 | 0.945 | 3.480 | 0.125 | 357 |
| 20 ps | 1e-4 | 13.867 | 0.300 | 1.001 | 0.038 | 100 |
| 20 ps | 1e-5 | 13.889 | 0.012 | 0.042 | 0.002 | 107 |
| 20 ps | 1e-6 | 13.890 | 0.003 | 0.005 | 0.001 | 122 |

The gate columns are the mean drop across each gate's feed resistor over the
last 20 ns. Each RF gate is fed from its tap through a res_high_po of about
100 kohm (0.35 by 109 um), so in the exact solution it carries no DC current
and the drop is zero. The channel capacitance couples the RF swing onto the
gates (18 to 20 mV at 1 GHz), so each gate node carries an RF displacement
current far larger than any DC current in its feed. Newton's iteration
accepts a time point once the currents agree within reltol of the largest
one, and the error that it leaves does not average out over the RF cycle.
Integrated by the feed resistor, that error becomes a DC shift of the gate:
7.3 mV across bridge B's feed is about 70 nA. Bridge B's gate sat 14 mV
above its converged level (7.3 mV across its own feed, the rest in g_br and
tap_b, which the loops moved in answer), and that is the 0.17 dB. A shorter
step gives the iteration a better starting point and so a smaller error (a
5 ps step halves the drop), which is why the fixed steps seemed to converge
slowly and not monotonically.
At -35 dBm the RF currents are ten times smaller: at the default tolerance
and 20 ps the drop across bridge B's feed is 0.13 mV, and the reading
(13.991 dB) is 0.003 dB from the converged one.

The other candidates were ruled out in the same runs:

- Stiff extracted nodes left ringing by the trapezoidal rule. With the
  solver's tolerance tight, the step hardly matters: a fixed 20 ps step at
  reltol 1e-6 reads 13.8899 dB and truncation-error control at a hundredth of
  the tolerance 13.8898 dB. The 1 GHz phases of every saved node agree within
  0.1 degree between the fixed 20 ps step at reltol 1e-6 and
  truncation-error control at reltol 1e-5.
- Drain and source of the bridge and shunt swapping every cycle at Vds near 0,
  and the shunt's junctions. The arms' midpoint holds 0.03 mV of mean and
  11.2 mV at 1 GHz at every tolerance. What moves with the tolerance is the
  gates' mean level, and the rest follows from it.
- The read-out. Linear interpolation onto 20 ps and onto 5 ps (ngspice's
  `linearize`, reproduced in `measure.converge`) read within 0.0002 dB at
  every setting tried. A least-squares fit on the raw, uneven time points
  instead reads 0.007 to 0.013 dB off under truncation-error control,
  because the solver crowds its points where the waveform bends and the fit
  then weighs those stretches more. So the testbenches' figure code
  (`measure.tone`) resamples each reading window onto an even grid of at
  most 20 ps before the fit, as `linearize` would, and the decks write the
  solver's own points.

## Chosen settings

```
.options reltol=1e-5
tran 20p <stop> 0 2n
read-out resampled onto an even grid of at most 20 ps, then the least-squares fit
```

The step is left to truncation-error control with the default trtol (7) and
the trapezoidal rule. With the tone on, the step settles at about 45 ps mean
(90 ps longest) at -15 dBm and 100 ps mean (150 ps longest) at -35 dBm, so
the 2 ns bound acts only where there is no tone. The tone runs below used a
1 ns bound, which the tone's own steps never reach.

A figure's uncertainty is its change against a run at a tenth of every
tolerance (reltol 1e-6, vntol 1e-7, abstol 1e-13, chgtol 1e-15), and a run at
a hundredth (reltol 1e-7, vntol 1e-8, abstol 1e-14, chgtol 1e-16) shows that
change shrinking.

| corner | Vc (V) | tone (dBm) | steady (dB) | early, 60 to 80 / 80 to 100 ns (dB) | uncertainty (dB) |
|---|---|---|---|---|---|
| tt | 0.10 | -15 | 3.028 | 3.030 / 3.029 | 0.0005 |
| tt | 0.10 | -35 | 2.995 | 2.995 / 2.995 | 0.0075 |
| tt | 0.91 | -15 | 13.893 | 13.893 / 13.893 | 0.0031 |
| tt | 0.91 | -35 | 13.994 | 13.994 / 13.994 | 0.0006 |
| tt | 1.00 | -15 | 14.505 | 14.505 / 14.505 | 0.0024 |
| tt | 1.00 | -35 | 14.611 | 14.611 / 14.611 | 0.0004 |
| ss_cold | 0.10 | -15 | 3.019 | 3.020 / 3.020 | 0.0011 |
| ss_cold | 0.10 | -35 | 3.007 | 3.007 / 3.007 | 0.0077 |
| ss_cold | 0.91 | -15 | 13.849 | 13.849 / 13.849 | 0.0008 |
| ss_cold | 0.91 | -35 | 13.931 | 13.931 / 13.931 | 0.0013 |
| ss_cold | 1.00 | -15 | 14.454 | 14.454 / 14.453 | 0.0005 |
| ss_cold | 1.00 | -35 | 14.544 | 14.544 / 14.544 | 0.0012 |
| ss_hot | 0.10 | -15 | 3.077 | 3.079 / 3.078 | 0.0010 |
| ss_hot | 0.10 | -35 | 3.038 | 3.038 / 3.039 | 0.0085 |
| ss_hot | 0.91 | -15 | 13.888 | 13.888 / 13.888 | 0.0005 |
| ss_hot | 0.91 | -35 | 14.036 | 14.036 / 14.036 | 0.0019 |
| ss_hot | 1.00 | -15 | 14.501 | 14.501 / 14.502 | 0.0010 |
| ss_hot | 1.00 | -35 | 14.653 | 14.653 / 14.653 | 0.0017 |

The uncertainty column is the largest change of the three readings. The
worst case is -35 dBm at Vc = 0.1 V, where the small tone lets the step grow
to 100 to 150 ps. Runs at a hundredth of the tolerance were made at tt for
the first case studied and for the largest change: 0.0031 then 0.0002 dB at
0.91 V and -15 dBm (13.8931, 13.8899, 13.8898 dB), and 0.0074 then
0.0002 dB at 0.1 V and -35 dBm (2.9948, 2.9874, 2.9872 dB). In these runs,
which start from the operating point, the early readings agree with the
steady ones within 0.002 dB everywhere.

Today's benches (fixed 20 ps, default tolerances) read, at -15 dBm:

| corner | Vc = 0.1 V (dB) | 0.91 V (dB) | 1.0 V (dB) |
|---|---|---|---|
| tt | 3.263 (+0.235) | 13.717 (-0.176) | 14.315 (-0.190) |
| ss_cold | 3.278 (+0.259) | 13.665 (-0.184) | 14.239 (-0.215) |
| ss_hot | 3.285 (+0.208) | 13.662 (-0.226) | 14.249 (-0.252) |

The figures in parentheses are the distance from the chosen settings'
reading. At Vc = 0.1 V the converged level dependence at tt is 0.03 dB
(3.028 dB at -15 dBm against 2.995 dB at -35 dBm).

## Maximum step in quiet stretches

To check that a long step keeps the loops' slow settling, the control steps
from 0.1 to 0.91 V at 10 ns with no tone, and the tone starts at 1.0 us,
where the attenuation is still about 0.01 dB above its settled 13.893 dB
(tt, reltol 1e-5):

| maximum step | 60 to 80 ns after the tone (dB) | 80 to 100 ns (dB) | time points | CPU (s) |
|---|---|---|---|---|
| 20 ns | 13.9023 | 13.9016 | 3212 | 23 |
| 2 ns | 13.9022 | 13.9016 | 3586 | 22 |
| 0.2 ns | 13.9022 | 13.9016 | 8038 | 36 |

A 20 ns maximum step reads the same as 0.2 ns, because the truncation error
held the step to 6 ns on average over the quiet stretch even with the 20 ns
bound. We take 2 ns, ten times below the longest step that read the same. A
quiet stretch then costs about 500 time points per microsecond, a few
seconds of CPU. This check was run at tt and for a step up only.

## Run time

CPU time of one 0.61 us run from the operating point, one thread:

| setting | -15 dBm (s) | -35 dBm (s) |
|---|---|---|
| fixed 20 ps, default tolerances (today's benches) | 66 to 105 | 108 (tt, 0.91 V) |
| fixed 20 ps, reltol 1e-5 | 107 (tt, 0.91 V) | not run |
| choice: reltol 1e-5, truncation-error control | 61 to 100 | 26 to 48 |
| a tenth of the tolerance | 248 to 353 | 122 to 179 |
| a hundredth of the tolerance | 769 (tt, 0.91 V) | 514 (tt, 0.1 V) |

With the tone on, the choice costs about as much as today's fixed step, and
far less wherever the tone is off. A fixed 20 ps step at reltol 1e-5 reads as
well (13.889 dB at tt, 0.91 V) but takes longer and holds the short step
through the quiet stretches. Reltol 1e-4 was not taken: at a fixed 20 ps
step it still reads 0.022 dB low, from the gate error alone.

## Two-tone benches

The IIP3 testbenches (two -15 dBm tones at 995 and 1005 MHz, the worse side
from the last 200 ns of 300 ns) ran at a fixed 10 ps step with reltol 1e-6,
abstol 1e-15 and vntol 1e-9. We reran their `signoff sim` decks at tt and
ss_hot with every tolerance at a tenth and a hundredth, and at a tenth with
half the step:

| bench | corner | old settings (dBm) | a tenth, the new settings (dBm) | a hundredth (dBm) | a tenth at 5 ps (dBm) | uncertainty of the new settings (dB) |
|---|---|---|---|---|---|---|
| iip3_min | tt | 13.645 | 13.691 | 13.716 | 13.660 | 0.031 |
| iip3_min | ss_hot | 13.045 | 13.070 | 13.076 | 13.018 | 0.052 |
| iip3_mid | tt | 12.771 | 12.666 | 12.658 | 12.703 | 0.037 |
| iip3_mid | ss_hot | 10.834 | 10.794 | 10.781 | 10.804 | 0.013 |
| iip3_max | tt | 7.931 | 7.882 | 7.871 | 7.886 | 0.011 |
| iip3_max | ss_hot | 6.661 | 6.641 | 6.643 | 6.651 | 0.010 |

At the old settings the figure moved by up to 0.105 dB against a tenth of
the tolerance (iip3_mid at tt), beyond 0.1 dB, and the run at a hundredth
confirms the direction (12.658 dBm). The benches now run at
reltol 1e-7, abstol 1e-16 and vntol 1e-10 with the same 10 ps step
(`benches/iip3.spice`), so the tenth column is what they now read. Those
runs are the old `signoff sim` decks with the options line replaced; the
changed benches were not run through `signoff sim` again. Their uncertainty
is 0.010 to 0.052 dB, the larger of the change against a hundredth of the
old tolerance and against half the step. A run at a further tenth (reltol 1e-9) and at a quarter of the step were not
made. Each run takes 150 to 210 s of CPU against about 110 s before (the
`signoff sim` run of the six took 670 s), about 20 CPU-minutes more over the
15 runs of a whole sign-off. The window, which opens before the third-order
products have settled, is unchanged.

## Not run

- Ff corners, and the hundredth of the tolerance beyond the two cases named
  above.
- The quiet-stretch check at other corners and for a control step down.
- Today's fixed 20 ps step at default tolerances at -35 dBm, beyond tt at
  0.91 V.
- The whole-circuit testbenches at the chosen settings. They run there with
  the tone gated to their readings, and their own check at a tenth of the
  tolerance is in the tone gating note.
