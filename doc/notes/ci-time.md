# CI time

CI runs `signoff run` on the drawn core, the crossed corners and the whole
circuit. Nearly all of the time goes to the whole circuit's transient
testbenches, which simulate every cell at time steps of 10 to 50 ps. Every
ngspice run is single-threaded, so on 8 cores the wall time is the sum of the
run times over 8, plus the time that cores stand idle at the end of each
configuration.

## Where the time goes

The run times below come from the run folders of a whole sign-off run of a9e4d70 made here (the
time from the deck being written to its log being closed). That run used
`-j 4` on a machine shared with other work, about as loaded as a CI run with
`-j 8`. Its times predict 46 minutes for the whole CI run (see Estimate),
against the 45 minutes recorded at the last landing.

| configuration | testbench | runs | s per run | core-minutes |
|---|---|---|---|---|
| whole circuit | step_down | 5 | 789 | 66 |
| | main | 5 | 750 | 62 |
| | step_up | 5 | 711 | 59 |
| | enable | 5 | 660 | 55 |
| | iip3_min, iip3_mid, iip3_max | 15 | 190 | 48 |
| | model | 5 | 115 | 10 |
| | mismatch (30 samples at 5 corners) | 150 | 2.5 | 6 |
| | devices | 5 | 62 | 5 |
| | sparam, three loops, power | 21 | 4 to 14 | 3 |
| | faults (sparam at 5 corners, twice) | 10 | 14 | 2 |
| crossed corners | devices, sparam, three loops | 60 | 18 | 18 |
| drawn core | core, DRC, LVS, extraction | 8 | 11 | 2 |
| total | | | | 335 (42 minutes of 8 cores) |

- The longest single run is `main`, at about 12.5 minutes. signoff submits
  the runs in the order of the rows, locked rows first, so `main` starts at
  once and never ends last.
- `enable` has only project rows, so its five runs are submitted last. They
  end the whole-circuit configuration with three cores idle for most of
  their 11 minutes.
- The configurations ran one after another, so the idle cores at the end of
  each one were lost as well.

## Changes

| testbench | before | after | s per run, before and after | reason it holds |
|---|---|---|---|---|
| step_up | 4.1 us | 1.8 us | 711, 323 | settled within 0.002 dB by 1.8 us at every corner |
| step_down | 4.1 us | 3.1 us | 789, 601 | the value at 0.1 V creeps up by only 0.004 dB from 3.1 to 4.1 us (ss_hot) |
| enable | 5 us, then 4.5 us | 4 us, then 3.5 us | 660, 525 | each run ends at least 1.2 us after the slowest corner settles |
| iip3_min, iip3_mid, iip3_max | 5 ps step | 10 ps step | 190, 90 | IIP3 moves by at most 0.12 dB |

The times after are those before, scaled by the simulated time. For the
two-tone runs they are scaled by the CPU time of one run at each step (196 s
at 5 ps and 93 s at 10 ps, iip3_mid at ff_cold).

The run length of `step_up` and `step_down` is now set in each deck
(`step_stop`), and the shared deck keeps its 20 ps step. Cutting a run at its
end does not change what comes before, so the figures of the shorter runs
could be read in advance from the a9e4d70 waveforms. The runs below confirm
them to 0.0001 dB.

`make characterise` starts the whole circuit first and runs the drawn core
and the crossed corners beside it, rather than adding about 2.5 minutes in
front. The whole circuit's report is printed when it ends, and `.ci/run`
prints its own wall time at the end.

## Cores of the side runs

Each `signoff run` starts as many workers as there are cores unless told
otherwise, so the core and crossing runs beside the whole circuit kept 16
runs on 8 cores. `make characterise` now gives the side runs one core in
eight (`signoff run -j`, at least one) and the whole circuit the rest, so
the two shares add up to `nproc`. On 8 cores that is 1 and 7, and on 2 cores
1 and 1.

The side runs are small. From the tables above, the drawn core and the
crossed corners take about 20 core-minutes, plus about 5 for the core's
resistance testbench, against about 230 for the whole circuit. On one core
they end after about 25 minutes, before the whole circuit ends on the other
7 (at least 230 / 7 = 33 minutes), and the longest whole-circuit run
(`main`, 12.5 minutes) is not slowed by them. A second core for the side
runs would leave it idle for the last half of the run. The effect on the
wall time has not been measured yet; the next clean-clone CI run will give
it.

The order of the `[[bench]]` entries and the `minutes` keys do not change the
schedule, because signoff orders the runs by the rows and `minutes` is only a
time-out (30 minutes by default).

## Figures before and after

"a9e4d70" is that whole sign-off run of a9e4d70, and "ci-time" is `signoff sim` of each
changed testbench at the five locked corners on commit bb38df7, with the
extracted core. The change column is the largest difference at any corner.

| testbench | figure | a9e4d70, worst (corner) | ci-time, worst (corner) | change |
|---|---|---|---|---|
| step_up | settle_db | 0.0371 dB (ss_hot) | 0.0371 dB (ss_hot) | -0.0003 dB (ff_hot) |
| step_up | att_final_db | 14.2347 dB (ss_cold) | 14.2347 dB (ss_cold) | +0.0003 dB (ff_hot) |
| step_down | settle_db | 0.0665 dB (ss_hot) | 0.0645 dB (tt) | -0.0041 dB (ss_hot) |
| step_down | att_final_db | 3.5120 dB (ss_hot) | 3.5079 dB (ss_hot) | -0.0040 dB (ss_hot) |
| enable | excess_db | 12.1619 dB (ss_cold) | 12.1619 dB (ss_cold) | +0.0014 dB (ss_hot) |
| enable | en_vc055_excess_db | 6.7798 dB (tt) | 6.7815 dB (tt) | +0.0059 dB (ss_hot) |
| enable | enable_time_us | 2.19 us (ss_hot) | 2.19 us (ss_hot) | none |
| iip3_min | iip3_dbm | 12.714 dBm (ff_hot) | 12.733 dBm (ss_hot) | -0.062 dB (tt) |
| iip3_mid | iip3_dbm | 10.700 dBm (ss_hot) | 10.695 dBm (ss_hot) | +0.117 dB (ff_cold) |
| iip3_max | iip3_dbm | 6.624 dBm (ss_hot) | 6.624 dBm (ss_hot) | +0.037 dB (ss_cold) |

The attenuation before the step and 1 us after it are read before the cut and
do not change. The two-tone figures move both ways with the step, by at most
0.12 dB (iip3_mid at ff_cold) against the 0.2 dB we allow.

## The time step of main and the control steps

`main`, `step_up` and `step_down` read absolute attenuation with a -15 dBm
tone at a 20 ps step, and these figures depend on the step. A 2 us run from
the operating point at Vc = 0.91 V (commit bb38df7, tt, extracted core)
settles at 13.755 dB with a 10 ps step, 13.737 dB at 20 ps and 13.868 dB at
50 ps, against 14.020 dB small-signal in `sparam` of the a9e4d70 run. So
the 20 ps figures are themselves about 0.02 dB from a finer step, and any
coarser step moves them by more than the 0.02 dB we allow. `main` at 50 ps on
commit bb38df7, against the whole run of a9e4d70 at 20 ps, reads (in dB):

| corner | att_vc019_db | att_vc055_db | att_vc091_db | att_err_db |
|---|---|---|---|---|
| tt | 5.479 to 5.413 (-0.065) | 10.696 to 10.761 (+0.064) | 13.728 to 13.872 (+0.145) | 0.415 to 0.271 (-0.145) |
| ss_cold | 5.452 to 5.345 (-0.107) | 10.659 to 10.738 (+0.078) | 13.648 to 13.810 (+0.162) | 0.495 to 0.332 (-0.163) |
| ss_hot | 5.539 to 5.480 (-0.059) | 10.675 to 10.767 (+0.093) | 13.689 to 13.862 (+0.172) | 0.454 to 0.281 (-0.172) |
| ff_cold | 5.544 to 5.445 (-0.099) | 10.934 to 10.980 (+0.046) | 14.024 to 14.104 (+0.080) | 0.177 to 0.161 (-0.016) |
| ff_hot | 5.580 to 5.547 (-0.033) | 10.815 to 10.861 (+0.046) | 13.891 to 13.990 (+0.099) | 0.252 to 0.180 (-0.072) |

At 50 ps `main` would take about half its time, and so would the control
steps, but `main`'s row figure would fall by up to 0.17 dB (ss_hot). We kept
20 ps. Other solver settings do not help, because device evaluation takes
70 % of the time of a step. In 0.2 us of `main` at tt on commit bb38df7, KLU
in place of the default sparse solver took the same 22,745 iterations and
saved 0.3 s of 25 s in factoring and solving.

The two-tone run cannot be shortened either. In the a9e4d70 run at tt and
ss_hot, IIP3 read over 100 to 200 ns and over 200 to 300 ns differs by 0.5 to
3.7 dB, so the third-order products have not settled when the 200 ns window
opens.

## Estimate

The wall time is estimated by submitting the runs in signoff's order to 8
cores, each run taking the first free core, with the run times of the two
tables above. Package installation, netlists, layout and unit tests add
about a minute. The last row scales `main` and the control steps by the
measured ratio of 20 to 50 ps run times.

| CI | core-minutes | wall time on 8 cores |
|---|---|---|
| a9e4d70, configurations in turn | 335 | 46 minutes |
| ci-time, configurations in turn | 250 | 37 minutes |
| ci-time, core and crossings beside the whole circuit (at best) | 250 | 34 minutes |
| as ci-time, with main and both control steps at 50 ps | 177 | 25 minutes |

The 20 minute aim is not met by changes that hold the figures within
0.02 dB. `main`, `step_up`, `step_down` and `enable` still hold 183
core-minutes at the time step that their figures need, and even with 50 ps
on `main` and the control steps the whole-circuit configuration alone takes
23 minutes. A clean-clone run of `.ci/run` on commit bb38df7 has not been
made, so these figures are estimates.

## Measured

The first clean-clone run of `.ci/run` with these changes and the larger
OTA_lin failed on `enable` at ss_hot. After en rises the output there still
creeps up by 0.05 dB in 0.25 us at 3.3 us, so the 3.5 us run gave no final
value. That run now ends at 5 us. The second clean-clone run, on commit
c86271c, passed in 32 minutes 55 seconds on 8 cores, against the estimate of
34 to 37 minutes. It includes the resistance testbench of the core, about a
minute a corner.

We also tried merging each device's parallel fingers in the extracted
netlist into one instance with nf and summed junction areas, as the
schematic writes them. It halved the run time of `sparam` and `step_up`
(102 s against 187 s for both at tt), but `step_up` read 3.22 dB before its
step against 3.43 dB with one instance a finger, while `sparam` moved by
under 0.005 dB and S11 by 0.4 dB. The signed-off netlist must be the
extraction as drawn, so the merge was not kept. The cause (the fingers' orientation at Vds = 0 and
the kit's threshold shift, which scales with the instance width) and a
merge that agrees within 0.002 dB are in the note "Layout: merged fingers
in the extracted core".

## Converged readings and the gated tone

The tone transients now run at reltol 1e-5 under truncation-error control
and switch the tone on only 0.4 us ahead of and over their readings
(transient convergence note, tone gating note), and the two-tone benches
run at reltol 1e-7. At tt a run of the four tone transients takes
1601 CPU-seconds against 2112 for the landed ones (0.76, one run of
`benches/cpu_time.sh` on 8 cores). `main` falls to about a fifth, while
`enable` now takes the longest runs of the configuration, about 15 CPU-minutes
at every corner. Its five runs are submitted last, so
they set the end of the whole-circuit configuration. The two-tone benches
add about 20 CPU-minutes.

The clean-clone run of `.ci/run` on commit 116b763 took 40 minutes
41 seconds on 8 cores, against 32 minutes 55 seconds for c86271c on another
machine. Two record runs at a tenth of the tolerance shared the machine for
its first 25 minutes. The whole circuit ran on 7 cores and the core and the
crossings on one. The core and the crossings ended after about 33
minutes, several minutes before the whole circuit, so the eighth core did
not lengthen the run. A second clean-clone run, on commit 5f59cb8 (documents
changed since 116b763), had the machine to itself and took 26 minutes
5 seconds, under the specification's aim of 30 minutes.
