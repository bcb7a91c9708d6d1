# Layout: merged fingers in the extracted core

Magic writes every finger of the kit's multi-finger devices as an instance
of its own, so the extracted core holds 101 nfet_01v8 instances: the shunt
(48 fingers), the two bridge segments (8 and 16), the replicas (1 to 8) and
8 dummies. Adjacent fingers share a diffusion, so they alternate between
drain and source. A netlist with one instance a device makes the long
transients about twice as fast (see Run times).

`make layout-merged` runs the generator layout/merge_fingers.py on
build/layout/sesvat_core.spice and writes build/layout/sesvat_core_merged.spice.
It merges the fingers that share all four nets in the same order, model,
length and width into one instance with `m` (and `mult`) equal to their
count, keeping the finger width. Junction areas and perimeters are averaged
over the merged fingers, so the totals on each net stay exactly as
extracted. Every capacitor and resistor is copied unchanged. This gives 16
instances: each device in its two orientations, except a one-finger
replica device and the dummies. Sign-off still simulates the extraction as
drawn.

## Why the first merge moved S11

The first merge wrote each device as one instance with `nf`, the summed
width and summed junction areas (the CI time note). One instance has one
orientation, whatever its fingers had. Two things in the kit's model make
that a different circuit.

- **Orientation at Vds = 0.** The RF devices carry no DC current, so every
  finger sits at exactly Vds = 0 in `sparam`. The kit's nfet_01v8 sets the
  40/60 channel charge partition (`xpart = 0`), so the capacitance at each
  end depends on which end the model takes as the drain, and at exactly
  Vds = 0 that follows the instance's terminal order.
  Writing every finger in one orientation therefore moves gate capacitance
  from one net to the other (rf_in to rf_out across the bridge, mid to vss
  across the shunt). One 2.75 um finger at tt, with its gate at 1.2 V and
  both ends at 0 V, shows 3.47 fF at the drain in one mode and 2.46 fF in
  the other, and four fingers in alternating order show 11.86 fF against
  13.89 fF for one instance with `m = 4`. Merged with `m` but in one
  orientation, S11 moves by up to 0.27 dB (table below).
- **The threshold shift scales with the instance width.** The kit's
  nfet_01v8 wrapper adds `delvto = swx_vth·(0.035·7/w + 0.965)·(0.001·56/(w·l)
  + 0.999)·(...)`, with `swx_vth` = 0 at tt and ±15 mV at the ss and ff
  corners. A 2.75 um finger gets 25.5 mV at ss and a 16-finger device of
  44 um with `nf` gets 20.8 mV, while the replicas of 1 to 8 fingers get
  other values. The replica loops then no longer copy the RF devices as they
  do in the extraction, and attenuation moves by up to 0.13 dB at the slow
  and fast corners. With `m` and the finger width, every finger keeps its
  own threshold. With `nf` the body resistors (`rbodymod = 1`, a fixed
  50 ohm network an instance) would also be shared by all fingers, where `m`
  scales them.

We checked and ruled out the other candidates:

- Junction areas and perimeters are summed by net, not by terminal, so the
  alternating fingers give the same totals. The model takes the given
  perimeters less the gate edge (`permod = 1`). No finger has a perimeter
  below its width, so nothing is clipped, except the dummies, which have
  every terminal on vss.
- `nrd` and `nrs` default to 0.14/w and the diffusion sheet resistance to
  89.1·nf/w + 443.5 ohm, so the series resistance of four 2.75 um fingers
  equals that of one 11 um device with `nf = 4` or of one finger with
  `m = 4`.
- Magic writes no `sa`, `sb` or `sd`, so stress is off in both netlists.
- The wiring capacitance of the extraction sits on nets, which the merge
  keeps. At tt, one 11 um device with `nf = 4` and one finger with `m = 4`
  conduct the same current within 10 ppm (Vds = 50 mV, gate at 1.2 V), so
  ngspice picks the same model bin for both. At ss the `nf` device conducts
  0.9 % more, which is the threshold shift above.

The merge is corrected by keeping each orientation as its own instance and
using `m` with the finger width in place of `nf`. Copies made with `m` share
one mismatch draw, so `mismatch` must stay on one instance a finger.

## Comparison

The runs below were made outside CI on commit ef02f34 (benches and
extraction as built by `make netlists layout`), from copies of the run
folders of `signoff sim signoff/sesvat.toml` with the core subcircuit
replaced. All figures come from the whole circuit with the extracted core.
`sparam` runs as in sign-off. `main` and `step_up` run with
`.options reltol=1e-4 trtol=0.2` and a maximum step of 1 ns
(`tran 20p 6u 0 1n uic` and `tran 20p 1.8u 0 1n`), interpolated onto 20 ps.
These runs were made before the settings of the transient convergence note
were chosen (reltol 1e-5 at the default trtol). The setting used here reads
13.883 dB at tt and Vc = 0.91 V in `main`, 0.006 to 0.010 dB from the
converged 13.889 to 13.893 dB, and both netlists are read at the same
setting. We take 0.01 dB as the numerical uncertainty of the transient
readings, 0.005 dB for `sparam`'s attenuation and 0.05 dB for S11. The
comparison was not repeated at the chosen setting.

The corrected merge against one instance a finger, at the five corners. Each
cell gives the figure with one instance a finger and, in parentheses, the
merged netlist's reading less that figure (dB).

| testbench | figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | largest change |
|---|---|---|---|---|---|---|---|
| sparam | att_vc010_db | 2.9807 (+0.0000) | 2.9953 (+0.0000) | 3.0230 (+0.0000) | 3.0243 (+0.0000) | 3.0474 (+0.0000) | +0.0000 |
| sparam | att_vc055_db | 10.8120 (+0.0000) | 10.7916 (+0.0000) | 10.8401 (+0.0000) | 11.0004 (+0.0000) | 10.8836 (+0.0000) | +0.0000 |
| sparam | att_vc100_db | 14.6237 (+0.0000) | 14.5534 (+0.0000) | 14.6702 (+0.0000) | 14.7957 (+0.0000) | 14.7176 (+0.0000) | +0.0000 |
| sparam | law_err_db | 0.2084 (+0.0000) | 0.2037 (+0.0000) | 0.1640 (+0.0000) | 0.1806 (-0.0000) | 0.1360 (+0.0000) | +0.0000 |
| sparam | s11_db | -19.7962 (+0.0000) | -19.1258 (+0.0001) | -18.2200 (+0.0001) | -18.7435 (+0.0000) | -20.2345 (+0.0000) | +0.0001 |
| sparam | s11_3g_db | -16.4293 (+0.0001) | -15.9937 (+0.0001) | -15.4928 (+0.0000) | -16.6959 (+0.0000) | -16.8456 (+0.0000) | +0.0001 |
| main | att_vc019_db | 5.2134 (-0.0002) | 5.2064 (+0.0001) | 5.2489 (-0.0002) | 5.3414 (+0.0000) | 5.3019 (+0.0000) | -0.0002 |
| main | att_vc055_db | 10.7392 (+0.0002) | 10.7472 (-0.0002) | 10.7417 (+0.0000) | 10.9602 (+0.0000) | 10.8089 (+0.0000) | +0.0002 |
| main | att_vc091_db | 13.8832 (+0.0001) | 13.8417 (-0.0004) | 13.8822 (-0.0001) | 14.1078 (+0.0006) | 13.9795 (-0.0003) | +0.0006 |
| main | att_err_db | 0.2597 (-0.0001) | 0.3012 (+0.0004) | 0.2607 (+0.0001) | 0.1411 (-0.0001) | 0.1634 (+0.0003) | +0.0004 |
| step_up | att_before_db | 3.0386 (-0.0000) | 3.0280 (+0.0009) | 3.0867 (+0.0004) | 3.0605 (+0.0004) | 3.1076 (-0.0002) | +0.0009 |
| step_up | att_after_db | 14.5042 (+0.0000) | 14.4523 (-0.0007) | 14.4384 (+0.0015) | 14.7224 (+0.0006) | 14.6038 (-0.0005) | +0.0015 |
| step_up | att_final_db | 14.4968 (-0.0004) | 14.4473 (-0.0002) | 14.4953 (-0.0003) | 14.7220 (-0.0003) | 14.5944 (-0.0001) | -0.0004 |
| step_up | settle_db | 0.0074 (+0.0004) | 0.0051 (-0.0006) | 0.0569 (-0.0019) | 0.0004 (+0.0009) | 0.0093 (-0.0003) | -0.0019 |
| step_up | drift_db | 0.0040 (+0.0012) | 0.0020 (+0.0001) | 0.0154 (-0.0008) | 0.0000 (+0.0002) | 0.0058 (+0.0003) | +0.0012 |

Every figure agrees within 0.002 dB, against 0.01 dB for the transient
readings, 0.005 dB for attenuation and 0.05 dB for S11. S11 and S11 to
3 GHz agree within 0.0001 dB.

The first merge and its parts, in `sparam` only. Each cell gives the change
from one instance a finger with `nf`, summed width and one orientation, and
then with `m`, the finger width and one orientation (dB).

| testbench | figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| sparam | att_vc010_db | +0.0044 / +0.0025 | +0.0258 / +0.0026 | +0.0192 / +0.0033 | -0.0215 / +0.0018 | -0.0121 / +0.0023 |
| sparam | att_vc055_db | +0.0013 / +0.0001 | +0.1065 / +0.0002 | +0.0734 / +0.0002 | -0.1082 / +0.0000 | -0.0741 / +0.0000 |
| sparam | att_vc100_db | +0.0003 / -0.0008 | +0.1309 / -0.0006 | +0.0937 / -0.0012 | -0.1286 / -0.0004 | -0.0936 / -0.0008 |
| sparam | law_err_db | -0.0031 / -0.0015 | -0.0642 / +0.0005 | -0.0323 / -0.0021 | -0.0302 / +0.0001 | +0.0292 / -0.0013 |
| sparam | s11_db | +0.2169 / +0.2343 | +0.0697 / +0.1771 | +0.0535 / +0.1550 | -0.2781 / -0.0161 | +0.2731 / +0.2673 |
| sparam | s11_3g_db | +0.1939 / +0.2236 | +0.0772 / +0.1750 | +0.0630 / +0.1645 | +0.2306 / +0.2289 | +0.2616 / +0.2578 |

The script of the first merge was not kept, so these columns come from our
own reconstruction of it. `step_up` at the converged setting reads the
attenuation before the step (Vc = 0.1 V) at 3.0386 dB with one instance a
finger and 3.0415 dB with that merge at tt, and 3.0867 dB against 3.1024 dB
at ss_hot, where the final value moves by 0.095 dB (14.4953 to 14.5903 dB).
The first merge moved this reading by 0.21 dB (3.43 to 3.22 dB) at the
fixed 20 ps step, whose own error there is about 0.2 dB. At the converged
setting it moves by 0.003 dB at tt, so that 0.21 dB was the step error
differing between two netlists, not the circuit. We did not repeat the
20 ps runs. At the slow and fast corners the threshold shift comes on top.

## Run times

Seconds of one single-threaded run (wall time), one instance a finger
against the corrected merge, on this 8-core machine with two of these runs
and other work beside them.

| testbench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| sparam | 14 / 10 | 18 / 9 | 16 / 9 | 17 / 7 | 17 / 6 |
| main | 985 / 440 | 916 / 475 | 1005 / 498 | 937 / 425 | 1139 / 516 |
| step_up | 383 / 136 | 260 / 117 | 272 / 156 | 304 / 90 | 322 / 166 |

Over the five corners `main` takes 47 % and `step_up` 43 % of the time with
one instance a finger (4,982 s against 2,354 s, and 1,541 s against 665 s).

## Decision

Every figure agrees within its numerical uncertainty at all five corners,
so the long transients may run on the merged netlist of the corrected merge.
Until the benches are switched, the tone rows are still judged on one
instance a finger. `mismatch` must stay on one instance a finger, because
copies made with `m` share one mismatch draw. `sparam` may stay on one
instance a finger, since it takes seconds.

signoff simulates the netlist named by `extracted` in the core's `[[cell]]`
for every testbench of the configuration, so switching there would also move
`mismatch` onto shared draws. The transients need either a netlist of their
own that the decks include, or a configuration of their own, and
`make characterise` must then build `layout-merged`. We have not changed
any configuration.
