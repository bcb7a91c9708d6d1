# sesvat

sesvat is a voltage-controlled RF attenuator for transmit power control ahead
of the PA driver in a SKY130 transceiver. A control voltage of 0.1 to 1.0 V
sets 3.5 to 14 dB at 1 GHz along the law 20·log10(1 + 225·Vc/50), and the
input and output stay matched to 50 ohm from 50 MHz to 2 GHz, so the driver's
load does not move while power is stepped.

The RF path is a MOS bridged-T: two 50 ohm res_generic_po arms, an
nfet_01v8 bridge from input to output and an nfet_01v8 shunt device from the
arms' midpoint to ground, every gate fed through about 110 kohm of
res_high_po so that it follows the RF swing. The bridge is two parallel
segments, 8 and 16 fingers of 2.75 um. The second one's gate sits lower by
an amount that grows with Vc, so at full attenuation the first segment alone
sets R1 with enough overdrive to keep its replica in deep triode, while both
together reach R1 at Vc = 0.1 V within the amplifier's swing at every
corner. Two feedback loops set the gates from DC replicas. The linearity
loop forces the drop of a half-size replica of the bridge to Vc/40 at a
current copied from ibias, which makes the bridge resistance R1 = 225 ohm per
volt and lets it track the arms' sheet resistance. The replica is
Kelvin-sensed: I_rep is forced on wide wiring, OTA_lin reads the replica's
drain strap on its own line (rep_s), and the Vc divider returns to the
replica's source strap (rep_g), so the replica's contacts and straps, drawn
as the bridge's are per finger, sit inside the sensed resistance and its
force wiring sits outside. The matching loop holds a
replica bridged-T scaled by 8 at R1·R2 = (50 ohm)². Each replica's gate is
offset from the RF device's by n times its own mean channel potential,
through R_off (fed by a V-to-I that sinks d_ref/R_x) and R_soff, so that a
device that conducts DC copies one that does not.

Every arm, replica arm, termination and reference resistor is one 50 ohm
unit (res_generic_po, 20 x 19.55 um, three rows of 58 contacts at each end),
so the replica resistors are exactly eight units in series. The model of
the kit resistor holds only the body, so the netlists carry each unit's
ends (end poly and contacts, 5.5 % of the unit at tt) as the model's own
series term at the corner's contact resistance, and each unit's
capacitance to substrate (44.2 fF, from the kit's poly area and sidewall
values) as half at each end. The core (RF path and both replicas) is drawn
in Magic with the kit's device generators and is simulated from its
extraction. Its resistance, which that extraction does not see, is read by
an own testbench from Magic's resistance extraction, each replica against
the RF device it copies.

## Block diagram

```
   vc ──► ctrl ── d_ref = Vc/40 ──► OTA_lin (−) ──► g_lin ── R_offa ── tap_a ── R_shift ── tap_b ── R_offb ── g_br
   en ──► ctrl ── en_i, en_b, mute clamps  ▲ (+)     │                   │                  │                  │
                                    rep_s, rep ◄── replica A half    segment A gate    replica B half    segment B gate,
                                                                                                         I_off sink
   d_ref ──► V-to-I (OTA_lin copy, M_vti, R_x) ── I_off = d_ref/R_x
   ibias ──► bias ── I_rep, 2 × I_m, OTA biases scheduled from vc, I_soff

   mref ──► OTA_mat (−) ──► g_mat ── R_soff ── g_sh ── shunt gate (I_soff sink)
                 ▲ (+)
                mrep ◄── matching replica bridged-T, K = 8 (slices gated from g_lin, tap_b, g_mat)

   rf_in ──┬── R_a 50 ──┬── R_b 50 ──┬── rf_out
           └── bridge segments A, B ─┘
                        └── shunt M_sh ── vss
```

## Ports

The top level is `.subckt sesvat vdd vss en vc ibias rf_in rf_out` in
`netlist/sesvat.spice`.

| pin | direction | range | notes |
|---|---|---|---|
| vdd | supply | 1.7 to 1.9 V | |
| vss | ground | 0 V | also the substrate |
| en | input | 0 or vdd | high: working; low: muted (bridge off, shunt on) and powered down |
| vc | input | 0.1 to 1.0 V | loads a 400 kohm divider, so it draws about 2.5 uA at 1.0 V |
| ibias | input | 10 uA sunk at nominal sheet | a bandgap voltage over a res_generic_po, so it tracks the arms; the source needs compliance to about 1 V, because the mirror cascode gates hang on the pin |
| rf_in, rf_out | RF | 50 ohm, DC at 0 V | DC-coupled |

## Cells

| cell | file | contents |
|---|---|---|
| sesvat_core | `xschem/sesvat_core.sch`, drawn in `layout/sesvat_core.tcl` | arms, bridge in two segments (8 and 16 × 2.75/0.15 um), shunt (48 × 2.75/0.15 um), gate feeds, linearity replica (N = 2) with its sense ports rep_s and rep_g, kept apart from the force nets by two small res_generic_po (R_frep, R_sg), matching replica (K = 8), centring chain R_offa, R_shift, R_offb, and R_soff |
| sesvat_ota_lin | `xschem/sesvat_ota_lin.sch` | two-stage Miller OTA, PMOS input pair 336/1.75 um, 0.97 pF with nulling resistor; used for the linearity loop and the V-to-I |
| sesvat_ota_mat | `xschem/sesvat_ota_mat.sch` | two-stage Miller OTA, 1500 um² input devices for offset, 0.75 pF |
| sesvat_bias | `xschem/sesvat_bias.sch` | ibias diode, cascoded I_rep and I_m mirrors, OTA biases scheduled from vc, power-down |
| sesvat_ctrl | `xschem/sesvat_ctrl.sch` | 39:1 divider to d_ref, its bottom (d_gnd) returned to the replica's source sense, V-to-I output device and R_x, enable buffers, mute clamps |

Every MOS carries its junction areas. The drawn core is simulated from our
own capacitance extraction (`make layout`), and the other cells carry
estimated wire loads as `cwire_*` capacitors. The layout, its matching and
its resistance check are described in `doc/notes/layout-core.md`, the runs
where transistors and poly part ways in `doc/crossed_corners.md`, design
failures met on the way and their fixes in `doc/notes/`, and the reviews of
the plan in `doc/design_review.rst`.

![sesvat_core layout](doc/sesvat_core_layout.png)

The datasheet for integrators, with its curves, the figures that no row
bounds and the known limitations, is [doc/datasheet.md](doc/datasheet.md).
An xschem symbol of the top level is `xschem/sesvat.sym`.

## Model

`model/sesvat.sv` is a real-number SystemVerilog model of attenuation and
S11 against control voltage and frequency. It holds the bridged-T with its
arms, R1(Vc) from the linearity loop's law (the replica drop d_ref = Vc/40
at I_rep, through the half-size replica), R2 from the matching loop's
product R1·R2 = R_ARM² with two fitted series terms, the loops' limits
outside 0.1 to 1.0 V, and three parasitic capacitances (ports, across the
bridge, at the arms' midpoint). A control voltage or frequency outside 0 to
1.2 V or 10 MHz to 3 GHz raises its out_of_range flag. The `model`
testbench (`benches/model.sh`) fits the parameters at each corner from DC
runs of the whole circuit and the core, and from its two-port at 10 MHz and
at 1.5 to 3 GHz, then runs the model in Icarus and compares it with the
whole circuit over the control sweep at 1 GHz, a frequency that the fit
never sees (it uses the same control settings at other frequencies).
`make model-sweep` runs the model over its whole range at every corner and
records the result in `doc/model_sweep.md`.

## Results

All figures below come from one run of `.ci/run` on a clean clone of
commit 116b763, with an empty home and a read-only copy of the locked
limits beside it, which ran `signoff run` on each configuration and took
40 minutes 41 seconds on 8 cores, two of which were busy with record runs
for its first 25 minutes. The core is simulated from its capacitance-only
extraction, with the contacts and body capacitance of its resistor units in
the netlist, and the other four cells are schematic with estimated wire
loads. The tt column is the typical corner, and the worst column gives the
worst of the five locked corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and
where it occurs. Mismatch is 30 fixed-seed samples at every corner.

The uncertainty column gives the numerical uncertainty of each transient
figure: its change when the testbench is rerun at a tenth of every solver
tolerance, the larger of tt and the corner that binds it (`make records` on
commit bc4368f, whose testbenches are those of 116b763). For the two-tone
figures it is the larger change against a hundredth of their former
tolerance and against half their step, at tt and ss_hot (transient
convergence note, decks of ef02f34 at the settings the benches now use).
AC and DC figures have no time step.

| row | limit | tt | worst (corner) | uncertainty |
|---|---|---|---|---|
| main: law error from power-up, Vc = 0.19, 0.55, 0.91 V | at most 1 dB | 0.25 dB | 0.29 dB (ss_cold) | 0.003 dB |
| attenuation at Vc = 0.1 V | at most 3.5 dB | 2.98 dB | 3.05 dB (ff_hot) | AC |
| attenuation at Vc = 1.0 V | at least 14 dB | 14.62 dB | 14.55 dB (ss_cold) | AC |
| law error, Vc = 0.19 to 0.91 V | at most 1 dB | 0.21 dB | 0.21 dB (tt) | AC |
| S11, 50 MHz to 2 GHz | at most -10 dB | -19.8 dB | -18.2 dB (ss_hot) | AC |
| S11, 50 MHz to 3 GHz (stretch) | at most -10 dB | -16.4 dB | -15.5 dB (ss_hot) | AC |
| IIP3 at Vc = 0.1 V | at least +5 dBm | +13.7 dBm | +13.1 dBm (ff_hot) | 0.05 dB |
| IIP3 at Vc = 0.55 V | at least +5 dBm | +12.7 dBm | +10.8 dBm (ss_hot) | 0.04 dB |
| IIP3 at Vc = 1.0 V | at least 0 dBm | +7.9 dBm | +6.6 dBm (ss_hot) | 0.01 dB |
| linearity loop phase margin | at least 55 deg | 65.5 deg | 61.5 deg (ff_hot) | AC |
| matching loop phase margin | at least 55 deg | 72.7 deg | 64.4 deg (ff_cold) | AC |
| V-to-I loop phase margin (own row) | at least 55 deg | 81.9 deg | 75.4 deg (ff_cold) | AC |
| settling 1 us after a 0.1 to 1.0 V step | at most 0.2 dB | 0.009 dB | 0.055 dB (ss_hot) | 0.0003 dB |
| settling 1 us after a 1.0 to 0.1 V step | at most 0.2 dB | 0.097 dB | 0.121 dB (ss_cold) | 0.0001 dB |
| attenuation sigma at Vc = 0.55 V, 30 samples a corner | at most 0.5 dB | 0.42 dB | 0.48 dB (ss_cold) | AC |
| supply power, worst of Vc = 0.1, 0.55, 1.0 V | at most 1.0 mW (tt) | 0.953 mW | | under 0.001 mW |
| model against the transistors, attenuation at 1 GHz over Vc = 0.1 to 1.0 V | at most 0.5 dB | 0.089 dB | 0.120 dB (ss_cold) | AC and DC |
| replica drop over overdrive at Vc = 1.0 V (own row) | at most 1/3 | 0.22 | 0.27 (ss_cold) | DC |
| attenuation at Vc = 0.1 V, -15 dBm tone, settled, both step testbenches (own rows) | at most 3.3 dB | 3.03 dB | 3.10 dB (ff_hot) | 0.001 dB |
| attenuation at Vc = 1.0 V, -15 dBm tone, settled, both step testbenches (own rows) | at least 14.1 dB | 14.51 dB | 14.45 dB (ss_cold) | 0.003 dB |
| output over its final value after en rising or power-up (own row) | at most 0.5 dB | 12.3 dB | 12.5 dB (ss_cold), **missed** | 0.002 dB (power-up); en rising not converged |
| enable time to within 0.2 dB of final (own row) | at most 5 us | 1.92 us | 2.23 us (ss_hot) | none at 10 ns |

`signoff run signoff/sesvat.toml` ends SIGNOFF OPEN, open only on the
enable excess row, which is listed in `signoff/pending`. Three trials to
remove the excess are recorded in the enable note (`doc/notes/`), and none
met the row at both slow corners without breaking `main`. Until it is
fixed, the output passes up to 12.5 dB hot at power-up and 6.5 to 7.4 dB
hot at en rising before it settles. Until the bias is up, the cell is a
pad of about 6 dB at power-up whatever Vc asks for. In the clean-clone run
of `.ci/run` on commit 8c7d71b, read on the `enable` testbench's windows
(±10 ns), the output stays more than 0.5 dB hot until 0.28 us (ff_cold) to
1.44 us (ss_cold) after the supply reaches 90 %, 0.78 us at tt, and at en
rising for 0.14 to 0.47 us, ending 1.36 to 1.88 us after en. These times
assume the 10 uA reference flowing from the start of the supply ramp, as
in the testbenches, and a PA driver's wait counts from the last of en
rising, the supply reaching 90 % and the reference current arriving. The
en-rising figure is not converged: at a tenth of the solver tolerance it reads
2.1 dB at tt, because the loops then start up along another path (tone
gating note, design review case 66). All three planted
faults were caught in this run: the I_rep mirror and the Vc divider tap by
the law row, and the gated matching slice by LVS.

The drawn core passes Magic's and KLayout's DRC and LVS, and its own
configuration (`signoff/sesvat_core.toml`) ends SIGNOFF PASS. Its law row
runs the core alone with its gates set from its own replicas by ideal
amplifiers. The two resistance rows come from Magic's resistance
extraction of the drawn core, read at the gate voltages of Vc = 0.1, 0.55
and 1.0 V, each replica against the RF path it copies.

| row | limit | tt | worst (corner) |
|---|---|---|---|
| core alone: law error, Vc = 0.19 to 0.91 V | at most 1 dB | 0.11 dB | 0.20 dB (ff_cold) |
| linearity replica's sensed resistance over N against the bridge's R1 (own row) | at most 2 % | 0.29 % | 0.33 % (ss_hot) |
| matching replica against eight times the RF bridged-T (own row) | at most 2 % | 1.31 % | 1.54 % (ff_cold) |

Before the replica was Kelvin-sensed (commit a9e4d70), the same reading gave
the linearity replica 32 to 52 % above R1, because the wiring that carries
I_rep added about 13 ohm to the replica alone. The readings before and
after are in the layout note.

Figures that no row bounds, from the same run:

| figure | tt | worst (corner) |
|---|---|---|
| attenuation sigma at Vc = 0.1 V (stretch row, 0.3 dB aim) | 0.40 dB | 0.41 dB (ff_cold), missed |
| samples over 3.5 dB at Vc = 0.1 V, small-signal | 6 of 30 | 7 of 30 (ff_cold, ff_hot) |
| IIP3 at Vc = 1.0 V against the +10 dBm stretch row | +7.9 dBm | +6.6 dBm (ss_hot), missed |
| core area | 41,759 um² | |

The sigma figures rest on one fixed draw of 30 samples. Two further draws
at tt and ss_cold (`signoff sim ... mismatch --seed 2` and `--seed 3`, same
commit, outside CI) gave 0.31 to 0.40 dB at Vc = 0.55 V and 0.48 to
0.49 dB at Vc = 0.1 V, so the draw alone moves these figures by about
0.1 dB.

At the twelve crossed corners (`signoff/sesvat_cross.toml`, same run) every
row is met. The tightest figures are the linearity loop's margin
(59.3 degrees at ss, 1.7 V, 85 C, low poly), the headroom of the bridge gate
(0.31 V, same corner), the replica drop ratio (0.307 at ff, 1.9 V, -40 C,
high poly) and attenuation at Vc = 0.1 V (3.07 dB at ss, 1.7 V, -40 C, low
poly). The records, with the resistance testbench and the step testbenches
run once at the crossings outside CI, are in `doc/crossed_corners.md`.

The law error of `main` is larger than that of `sparam`, all of it at
Vc = 0.91 V, because attenuation there falls by about 0.13 dB at the
-15 dBm level of `main` (design review case 26). At Vc = 0.1 V the same
tone raises attenuation by only 0.01 to 0.04 dB. The 0.25 to 0.3 dB that
the fixed 20 ps step showed there was the solver's error at the RF gates
(transient convergence note, design review case 54). The datasheet gives
the figures that users ask for beyond the rows, and warns of a sensitivity
to supply ripple near 1 MHz whose size is not recorded for the present
circuit (design review case 30).

## Running

The project needs ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog,
the SKY130 kit under `PDK_ROOT` and the sign-off tool `signoff`, with Python 3
and its `venv` module. `make deps` puts the packages in `requirements.txt`
into `build/venv`, which the targets that run Python or signoff put first on PATH. On a fresh machine:

| command | what it does |
|---|---|
| `make characterise` | installs the Python packages into a virtual environment (`build/venv`), netlists the schematics, draws and extracts the core, and runs `signoff run` on each configuration: `signoff/sesvat.toml` (every locked row at every corner) and, beside it on one core in eight, `signoff/sesvat_core.toml` (the drawn core: DRC, LVS, extraction, the core testbench and the resistance testbench) and `signoff/sesvat_cross.toml` (the crossed corners); the whole circuit's report is printed when it ends |
| `make test` | the unit tests of the measurement code, then the same; this is what CI runs |
| `make model-sweep` | the model over Vc from 0 to 1.2 V and 10 MHz to 3 GHz at every corner, recorded in `doc/model_sweep.md` (not in CI) |
| `make converge` | the tone readings of the whole circuit at three tolerances, three corners, three control levels and two tone levels, a quiet stretch at three maximum steps, and the two-tone benches at a tenth of their tolerance and half their step, recorded in `doc/notes/transient-convergence.md` (not in CI) |
| `make records` | the four tone transients at the five corners against reruns with the tone on throughout and, at tt and each one's binding corner, at a tenth of the solver tolerance, then their CPU time against an earlier commit, recorded in `doc/notes/tone-gating.md` (not in CI) |
| `make layout-merged` | the extracted core with each device's fingers merged, for run-time studies (`doc/notes/layout-merged-fingers.md`, not in CI) |
| `make datasheet` | the datasheet's own testbenches at tt and its curves from a whole run (not in CI); `make datasheet-plots` redraws only the curves |

The last line of each `signoff run` is its verdict. Only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is listed, with its
figure and reason, in `signoff/pending`. While designing, `make sim
BENCH=main CORNER=tt` runs one testbench at one corner, `make layout`
redraws the core, `make layout-png` redraws its picture and `make
layout-rc` repeats the resistance extraction recorded in the layout note.
CI took 26 minutes 5 seconds on 8 cores in a clean-clone run of commit
5f59cb8 on an idle machine (the run above, on a shared machine, took 40
minutes 41 seconds), most of it in the whole circuit's configuration, which
ends with the five `enable` runs (the CI time note).

The transient testbenches with the 1 GHz tone (`main`, the two control
steps and `enable`) run at reltol 1e-5 under truncation-error control, and
switch the tone on only 0.4 us ahead of and over their readings. Each
gated reading is read again 0.1 us earlier and fails if the two differ by
more than 0.01 dB (the tone gating note).

The testbenches are plain ngspice decks in `benches/`. Each drives the top
level with 50 ohm ports, vc through 1 kohm, and ibias from an ideal 1.2 V
over a res_generic_po at the same corner and temperature, its current copied
into the pin. The core testbench (`benches/core.sp`) drives the core alone,
its gates set from its own replicas by ideal amplifiers, and the
resistance testbench (`benches/core_rc.sh`) reads Magic's resistance
extraction of the core in the same way. Figures are
extracted from the waveforms by the Python package `measure/`, which also
holds the model's fit. Both have their own tests in `tests/`, and
`model/sesvat_tb.sv` checks the model against closed-form values in Icarus
from the same tests. `signoff/*.limits.toml` are copies of the locked
limits, made by `make lock`. Planted faults are patches under
`tests/faults/`, listed as `[[fault]]` entries of the configurations.
