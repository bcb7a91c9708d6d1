# sesvat datasheet

sesvat is a voltage-controlled RF attenuator for transmit power control
ahead of the PA driver in a SKY130 transceiver. A control voltage of 0.1 to
1.0 V sets 3.5 to 14 dB at 1 GHz along

    A(Vc) = 20·log10(1 + 225·Vc / 50) dB

and both ports stay matched to 50 ohm from 50 MHz to 2 GHz, so the driver's
load does not move while power is stepped. There is no clock and no
register. The IP is one cell, `sesvat`, with seven pins.

The RF path is a MOS bridged-T with two 50 ohm res_generic_po arms, an
nfet_01v8 bridge from input to output and an nfet_01v8 shunt from the arms'
midpoint to ground. Two feedback loops set the gates from DC replicas. The
linearity loop makes the bridge R1 = 225 ohm per volt of control, and the
matching loop holds R1·R2 = (50 ohm)². Every gate is fed through about
110 kohm of res_high_po, so it follows the RF swing.

## Block diagram

```
   vc ──► ctrl ── d_ref = Vc/40 ──► OTA_lin (−) ──► g_lin ── R_offa ── tap_a ── R_shift ── tap_b ── R_offb ── g_br
   en ──► ctrl ── en_i, en_b, mute clamps  ▲ (+)     │                   │                  │                  │
                                          rep ◄── replica A half    segment A gate    replica B half    segment B gate,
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

## Pins

The cell is `.subckt sesvat vdd vss en vc ibias rf_in rf_out` in
`netlist/sesvat.spice`. The xschem symbol `xschem/sesvat.sym` has the same
pins in the same order.

| pin | type | direction | range | load, or what it needs |
|---|---|---|---|---|
| vdd | supply | inout | 1.7 to 1.9 V | 0.95 mW at tt and up to 1.23 mW at ff_cold, most at Vc = 0.1 to 0.3 V, under 0.3 uW muted (see the power section) |
| vss | ground | inout | 0 V | also the substrate |
| en | digital | input | 0 or vdd | a CMOS gate input. High: working. Low: muted (bridge off, shunt on) and powered down |
| vc | analog | input | 0.1 to 1.0 V (0 to 1.2 V characterised) | a 400 kohm divider to vss (335 to 467 kohm over corners), 2.49 uA at 1.0 V at tt and at most 3.0 uA. Drive it from a DAC with an output resistance of up to 1 kohm (the testbenches' value) |
| ibias | analog | input | 10 uA sunk at nominal sheet | a reference current into the pin, from a bandgap voltage over a res_generic_po so that it tracks the arms. The pin sits at 0.88 V at tt and 0.85 to 0.91 V over corners (about 0.18 V muted), and the source needs compliance to about 1 V, because the mirror cascode gates hang on the pin. Every bias current is mirrored from it. The enable and power-up times assume it flowing from the start of the supply ramp, and a PA driver's wait counts from its arrival if it comes later (see Enable) |
| rf_in | RF | inout | 50 ohm, DC at 0 V | DC-coupled to rf_out through the arms. No DC may be forced on either RF pin |
| rf_out | RF | inout | 50 ohm, DC at 0 V | the path is reciprocal, so the ports can be swapped |

## Operating conditions

| condition | range |
|---|---|
| supply vdd | 1.7 to 1.9 V |
| temperature | -40 to 85 C |
| control vc | 0.1 to 1.0 V |
| reference ibias | 10 uA sunk, from a bandgap voltage over a res_generic_po |
| RF input level | up to -15 dBm for the law within 1 dB (see the input level section) |
| source and load | 50 ohm |

Every figure in this datasheet comes from one of the five locked corners:

| corner | process | vdd | temperature | res and cap |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.7 V | -40 C | high |
| ss_hot | ss | 1.7 V | 85 C | high |
| ff_cold | ff | 1.9 V | -40 C | low |
| ff_hot | ff | 1.9 V | 85 C | low |

The twelve crossed corners, where transistors and poly part ways, are
recorded in the crossed-corner note and are not repeated here.

## Reference current

The linearity loop forces the drop of a half-size replica of the bridge to
Vc/40 at a current I_rep copied from ibias. The replica is half the bridge,
so the bridge resistance is

    R1 = (Vc / 40) / (2 · I_rep)

with I_rep = 55.6 uA at nominal sheet for 225 ohm per volt. I_rep is a fixed
multiple of ibias, so the ohms per volt of control scale as 1/ibias. With
the bandgap voltage over a res_generic_po, ibias follows the arms' sheet
resistance and temperature, so R1 tracks the 50 ohm arms and the law holds
over corners. An error in ibias that does not track the sheet moves the
whole law. We ran the `ds_ibias` testbench with the reference 5 % low and
5 % high:

| Vc | attenuation at nominal ibias | ibias 5 % low | ibias 5 % high |
|---|---|---|---|
| 0.1 V | 3.15 dB | +0.14 dB | -0.13 dB |
| 0.3 V | 7.41 dB | +0.27 dB | -0.25 dB |
| 0.55 V | 10.85 dB | +0.31 dB | -0.30 dB |
| 0.8 V | 13.19 dB | +0.33 dB | -0.31 dB |
| 1.0 V | 14.63 dB | +0.35 dB | -0.33 dB |

The shift follows from R1 alone. A relative change x in R1 moves the
attenuation by 8.69·x·R1/(R1 + 50) dB, which for 5 % is 0.14 dB at
Vc = 0.1 V and 0.36 dB at 1.0 V. The other four corners give the same shifts
within 0.01 dB. At the top of the range, every percent of ibias error that
does not track the sheet costs about 0.07 dB of law error.

## Specification

The specification binds these rows at every corner, on the extracted core.
The tt column is the typical corner, and the worst column gives the worst of
the five locked corners and where it occurs.

Source: one run of `.ci/run` on a clean clone of commit 116b763, which
runs `signoff run` on each configuration. The core (RF path and replicas)
is simulated from its extraction, and the other four cells are schematic
with estimated wire loads. Mismatch is 30 fixed-seed samples at every
corner. The model row compares the model with these same transistors. The
two rows at the operating level read the settled attenuation with the
-15 dBm tone of the two-tone rows, in both control-step testbenches. The
uncertainty column is each transient figure's change at a tenth of the
solver tolerance (the README's results).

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

IIP3 is read from two -15 dBm tones 10 MHz apart about 1 GHz. The phase
margins are the worst over Vc = 0.1, 0.55 and 1.0 V with the loop broken at
its amplifier output.

## Curves

The curves are drawn by `doc/plot_datasheet.py` from the files that the
testbenches write. Unless a caption says otherwise they come from the
clean-clone run of commit c86271c, before the tone transients were
converged and gated (its folder build/signoff/sesvat), with the core
simulated from its extraction
and the OTAs, bias and control cells from their schematics. We call this
state "extracted core" below. The power curve comes from a `signoff sim`
run of the same commit. The curves were not redrawn from the run of
116b763 that gave the specification table. The transient curves (control
steps, enable) therefore show the former 20 ps readings, with the step at
0.1 us.

![attenuation against control](datasheet_law.png)

Attenuation at 1 GHz against Vc. Left: the law, the tt points and the band
of the five locked corners. Right: the distance from the law at each corner,
with the 1 dB window shaded. Run: the clean-clone run, `sparam` at the five
corners, extracted core.

![S21 and S11 against frequency](datasheet_sparam.png)

S21 and S11 from 50 MHz to 3 GHz at Vc = 0.1, 0.55 and 1.0 V, tt. Run: the
clean-clone run, `sparam` at tt, extracted core.

![IIP3 against control](datasheet_iip3.png)

Two-tone IIP3 against Vc at tt, from -15 dBm tones at 995 and 1005 MHz, with
the specification's rows and the +10 dBm stretch row. Run: the clean-clone run,
`iip3_min`, `iip3_mid` and `iip3_max` at tt, extracted core. The readings are +13.6, +12.6 and +7.8 dBm.

![step responses](datasheet_step.png)

Attenuation of a -15 dBm tone at 1 GHz, read over 20 ns windows, for a
control step from 0.1 to 1.0 V and back at 100 ns, tt. The shaded band is
0.2 dB about the final value. Run: the clean-clone run, `step_up` and `step_down`
at tt, extracted core.

Note that the attenuation first moves the wrong way at each step. After the
step up it dips to 2.2 dB for about 60 ns, and after the step down it rises
briefly to 15 dB. It stays within 0.2 dB of its final value from 0.45 us
(up) and 0.35 us (down) after the end of the 10 ns control ramp, and 1 us
after the step it is 0.001 dB (up) and 0.065 dB (down) from final. With the
-15 dBm tone the settled attenuation is 3.40 and 14.33 dB, against 3.15 and
14.63 dB in the small-signal `sparam` run (see the input level section).

![enable and power-up](datasheet_enable.png)

Attenuation of a -15 dBm tone at 1 GHz, read over 20 ns windows, at
power-up with en tied to the supply (Vc = 1.0 V) and at en rising with the
supply up (Vc = 0.55 V), tt. Run: the clean-clone run, `enable` at tt, extracted
core. Both events pass through states hotter than final before they settle
(see Enable).

![mismatch spread](datasheet_mismatch.png)

Attenuation at 1 GHz of 30 fixed-seed mismatch samples at tt, at Vc = 0.55 V
(the mismatch row) and 0.1 V, with the law and the 3.5 dB row. Run: the CI
run, `mismatch` at tt, extracted core.

![power against control](datasheet_power.png)

Supply power against Vc at tt, en high, with the specification's 1.0 mW row.
Run: `signoff sim doc/datasheet.toml ds_power --corner tt`, extracted core.

![sesvat_core layout](sesvat_core_layout.png)

The drawn core, 318 x 131 um, from build/layout/sesvat_core.gds
(`make layout-png`). This is the layout that the extracted runs above
simulate.

## Beyond the specification

No row bounds these figures. Most come from the testbenches of
`doc/datasheet.toml` (`make datasheet`), run with `signoff sim` on commit
9eab3aa, with the core extracted, at tt and, where the run is short, at the
four other corners. Each section names its runs. Since then OTA_lin has
grown for offset and the linearity replica is Kelvin-sensed (commit
c86271c). Those datasheet testbenches were not run again, so their figures
describe the earlier circuit. The enable and spread figures below are from
the run of c86271c, and the times the output runs hot under Enable from
runs of b10e09b and 8c7d71b.

### Enable

The `enable` testbench drives a -15 dBm tone at 1 GHz through two events:
power-up, with vdd and en ramped together from 0 to the supply over 1 us at
Vc = 1.0 V, and en rising in 10 ns with the supply up at Vc = 0.55 V. The
enable time runs from en crossing half the supply, or from the supply
reaching 90 %, to the output staying within 0.2 dB of its final value. The
excess is the largest rise of the output over its final value after that
point. The testbench's 10 uA flows into ibias from t = 0, before vdd rises,
and every time below assumes that. Every bias current is mirrored from
ibias, so nothing starts until it flows. Run: the clean-clone run of
c86271c, extracted core.

| corner | power-up time | power-up excess | en time | en excess |
|---|---|---|---|---|
| tt | 1.27 us | 12.2 dB | 1.92 us | 7.3 dB |
| ss_cold | 1.65 us | 12.4 dB | 2.19 us | 6.4 dB |
| ss_hot | 1.75 us | 11.9 dB | 2.23 us | 6.9 dB |
| ff_cold | 0.91 us | 10.0 dB | 1.66 us | 6.7 dB |
| ff_hot | 0.94 us | 10.7 dB | 1.73 us | 7.0 dB |

With the reference present from the start, the IP is settled within
2.3 us of en or of the supply at every corner, but on the way the output is
not monotonic. Until the bias is up, bridge and shunt are off, so at
power-up the cell is a pad of about 6 dB, the two arms in series, whatever
Vc asks for, and at en rising it stays muted. As the bias starts, OTA_lin
overshoots, and the bridge conducts harder than its final value and the
shunt less. A `signoff sim` run of `enable` at tt on commit b10e09b
(extracted core, the testbench's 20 ns windows 10 ns apart, so ±10 ns)
reads:

| event | final | output more than 0.5 dB over final | largest excess |
|---|---|---|---|
| power-up, Vc = 1.0 V | 14.5 dB | from the supply at 90 % until 0.78 us after it: 2.2 dB at first, 6.1 dB (the pad) from 0.10 to 0.44 us, 3.2 dB at 0.59 us | 12.3 dB |
| en rising, Vc = 0.55 V | 10.7 dB | from 1.40 to 1.60 us after en; before that at or under final, muted at 25.6 dB for the first 0.6 us | 7.4 dB; the en-rising path is not converged (design review case 66) |

Read the same way from the clean-clone run of `.ci/run` on commit 8c7d71b
(extracted core; its tt reading is the one above), the output at the five
corners is more than 0.5 dB over final until 0.28 us (ff_cold) to 1.44 us
(ss_cold) after the supply reaches 90 %, and after en rises for 0.14 to
0.47 us, ending 1.36 us (ff_cold) to 1.88 us (ss_hot) after en. The
project's own row allows 0.5 dB and is missed. Until this is fixed, the PA
driver must stay off, or its gain low, for 2.5 us after the last of en
rising, the supply reaching 90 % and the reference current arriving. The
cause and three trials to remove it are recorded in the enable note.

### Mute

With en low the bridge is off and the shunt on, so the cell is a matched pad
of high loss rather than an open. We ran the `ds_mute` testbench (AC, en at
0 V, 50 MHz to 2 GHz) at Vc = 0.1, 0.55 and 1.0 V at the five corners. The
control voltage has no effect in mute (the three settings agree to
0.001 dB), so one figure is given per corner.

| corner | isolation, least S21 loss | worst S11 |
|---|---|---|
| tt | 25.3 dB | -22.9 dB |
| ss_cold | 26.5 dB | -19.5 dB |
| ss_hot | 24.5 dB | -15.4 dB |
| ff_cold | 26.6 dB | -22.6 dB |
| ff_hot | 24.5 dB | -26.8 dB |

The loss is nearly flat over the band (25.6 dB at 50 MHz and 25.3 dB at
2 GHz at tt), and both worst figures fall at 2 GHz.

### Control outside 0.1 to 1.0 V

Below 0.1 V the attenuation levels off at about 1.7 dB (tt) instead of
following the law to 0 dB. Above 1.0 V it keeps rising, 0.2 to 0.3 dB under
the law. The match holds on both sides. We ran the `ds_range` testbench (AC)
at the five corners.

| Vc | law | attenuation at 1 GHz, tt | range over corners | worst S11 to 2 GHz (corner) |
|---|---|---|---|---|
| 0 V | 0.00 dB | 1.71 dB | 1.46 to 1.99 dB | -19.1 dB (ss_hot) |
| 0.05 V | 1.76 dB | 1.82 dB | 1.72 to 2.08 dB | -19.1 dB (ss_hot) |
| 1.05 V | 15.16 dB | 14.95 dB | 14.87 to 15.12 dB | -18.8 dB (ss_hot) |
| 1.2 V | 16.12 dB | 15.84 dB | 15.75 to 16.01 dB | -18.7 dB (ss_hot) |

The law is specified from 0.1 to 1.0 V only. Settling and linearity outside
that range were not run.

### Input level

The gates follow the RF swing through their feed resistors, but the devices'
conductance still moves with the swing. We ran the `ds_level` testbench: a
1 GHz tone of 0 dBm against one of -35 dBm, each in its own 300 ns transient
from the operating point, read over the last 20 ns and checked against a
window half way, which must agree within 0.02 dB. It ran at tt
(`--corner tt`), ss_hot and ff_hot (`--corner ss_hot,ff_hot`), and ss_cold
and ff_cold (`--corner ss_cold,ff_cold`).

| Vc | law | -35 dBm, tt | 0 dBm, tt | change, tt | change, worst (corner) |
|---|---|---|---|---|---|
| 0.1 V | 3.23 dB | 3.16 dB | 3.69 dB | +0.53 dB | +0.64 dB (ss_cold, not settled) |
| 0.55 V | 10.81 dB | 10.84 dB | 10.45 dB | -0.40 dB | -0.54 dB (ss_cold) |
| 0.91 V | 14.14 dB | 14.00 dB | 12.89 dB | -1.11 dB | -1.39 dB (ss_cold) |
| 1.0 V | 14.81 dB | 14.62 dB | 13.42 dB | -1.20 dB | -1.49 dB (ss_cold) |

At ss_cold the testbench failed its own check at Vc = 0.1 V. With 0 dBm the
attenuation rose from 3.64 to 3.76 dB over the run and still moved 0.027 dB
between the two windows, so +0.64 dB is a lower bound there. The other
corners lie between tt and ss_cold (ss_hot -1.45 dB, ff_hot -0.94 dB,
ff_cold -0.94 dB at Vc = 1.0 V).

At 0 dBm the attenuation rises at the bottom of the range and falls at the
top, so 0 dBm at Vc = 1.0 V misses the 14 dB row by 0.6 dB at tt. The
-15 dBm tone of the settling benches reads 3.03 dB at 0.1 V and
14.51 dB at 1.0 V at tt at converged settings (clean-clone run of 116b763),
against 2.98 and 14.62 dB small-signal. The table above ran at the default
solver tolerance, which the transient convergence note shows to read about
0.2 dB off at -15 dBm, and was not rerun. The law is
therefore a small-signal law, and levels up to about -35 dBm give the
small-signal figures of the specification table. We did not run levels
between -15 and 0 dBm.

### Supply ripple

The testbenches `ds_ripple`, `ds_ripple_slow` and `ds_ripple_check` read
the attenuation of a -15 dBm tone under 20 mV peak to peak of sine ripple
on vdd at 100 kHz and 1 MHz. They ran on the earlier circuit only. The
present circuit's ripple is larger than the earlier circuit's figures and
is not recorded, so those figures are withdrawn and a supply filter cannot
be sized from this datasheet.

The attenuation follows the supply far more at 1 MHz than at DC, where
±10 mV moves it by less than 0.002 dB at every corner (`ds_supply`, AC). The
linearity loop's supply rejection falls as 1/f, and at Vc = 0.1 V the bridge
gate follows vdd with a gain of 1.0 at 100 kHz and 6.8 at 1 MHz (`ds_psrr`,
AC from vdd, tt), both runs of the earlier circuit too. The cause is
recorded in the note on supply ripple. The supply of the IP should
therefore be kept quiet between about 100 kHz and a few MHz.

### Power

We ran the `ds_power` testbench at tt with no RF input: control plateaus of
1 us from 0 to 1.2 V in 0.1 V steps with en high, then 2 us with en low, and
the mean supply power over the last 100 ns of each plateau.

| Vc (V) | 0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| power (mW) | 0.787 | 0.953 | 0.954 | 0.953 | 0.950 | 0.947 | 0.937 | 0.918 | 0.892 | 0.863 | 0.832 | 0.810 | 0.809 |

The supply power is highest from Vc = 0.1 to 0.3 V (0.954 mW, 1.8 V, tt),
where OTA_lin's bias is scheduled up for settling, and falls to 0.83 mW at
1.0 V. With en low it is 0.10 uW. The 1.0 mW row is set at tt and holds
there with about 5 % to spare. The same testbench at the other corners
(`signoff sim doc/datasheet.toml ds_power --corner ss_cold,ss_hot,ff_cold,ff_hot`)
gives:

| corner | highest, enabled (Vc) | Vc = 1.0 V | muted |
|---|---|---|---|
| tt | 0.954 mW (0.2 V) | 0.832 mW | 0.10 uW |
| ss_cold | 0.829 mW (0.2 V) | 0.728 mW | 0.06 uW |
| ss_hot | 0.740 mW (0.2 V) | 0.635 mW | 0.11 uW |
| ff_cold | 1.225 mW (0.2 V) | 1.080 mW | 0.07 uW |
| ff_hot | 1.094 mW (0.2 V) | 0.945 mW | 0.27 uW |

At the fast corners, with 1.9 V, the power exceeds 1.0 mW.

### Spread at Vc = 0.1 V

With no trim, OTA_lin's offset acts on the replica drop of 2.5 mV at
Vc = 0.1 V, so the spread there is wider than at 0.55 V although the
attenuation is a quarter as large. The clean-clone run of c86271c
(`mismatch`, 30 fixed-seed samples, extracted core) reads at tt:

| figure | Vc = 0.55 V | Vc = 0.1 V |
|---|---|---|
| mean of 30 samples | 10.94 dB | 3.12 dB |
| sigma | 0.42 dB | 0.40 dB |
| lowest, highest | 10.11, 11.69 dB | 2.43, 3.80 dB |
| samples over 3.5 dB | | 6 of 30 |

At the five corners the sigma at Vc = 0.1 V is 0.40 to 0.41 dB, and 6 or 7
of 30 samples exceed 3.5 dB. These are small-signal figures. With the
-15 dBm tone the nominal circuit reads only 0.01 to 0.04 dB more at 0.1 V
(transient convergence note), so the yield at that level is close to the
small-signal one. An earlier reading of 0.25 to 0.3 dB more was the
solver's error. One draw of 30
samples is a coarse estimate. Two further draws at tt and ss_cold
(`--seed 2` and `--seed 3`, outside CI) gave a sigma of 0.48 to 0.49 dB at
0.1 V and 0.31 to 0.40 dB at 0.55 V. The 3.5 dB row is judged at the
nominal circuit, so it does not catch this yield loss.

### Area

The drawn core (RF path and both replicas) is 318 x 131 um, 41,759 um², from
the layout of `make layout` (see the layout note). The OTAs, the bias cell
and the control cell are schematics with estimated wire loads and are not
drawn, so the area of the whole IP is not known yet.

The picture is under Curves.

## Limitations

- Yield at Vc = 0.1 V. OTA_lin's offset acts on a replica drop of only
  2.5 mV there, so the attenuation at 0.1 V spreads by 0.4 to 0.5 dB sigma
  with no trim, and 6 or 7 of 30 samples at each corner exceed the 3.5 dB
  row small-signal (which is judged at the nominal circuit only). No trim is
  provided.
- The low end at the operating level. With the -15 dBm tone the nominal
  circuit reads 3.02 to 3.10 dB at Vc = 0.1 V (clean-clone run of
  116b763), against the project's own 3.3 dB rows.
- Level dependence. The law holds for small signals. At 0 dBm the
  attenuation is 1.2 dB low at Vc = 1.0 V and 0.5 dB high at 0.1 V (tt), 1.5 and 0.6 dB at ss_cold, and at Vc = 0.91 V the -15 dBm tone of the
  whole-circuit bench reads 0.10 dB less than a -35 dBm tone at converged
  settings (13.893 against 13.994 dB at tt). The 0 dBm figures come from
  `ds_level` at the default solver tolerance, which the convergence note
  shows to read 0.2 dB off at -15 dBm, and were not rerun. The
  power table should be calibrated at the level it is used at.
- Supply ripple. Between about 100 kHz and a few MHz the bridge gate follows
  vdd, most at Vc = 0.1 V, so ripple there moves the attenuation. The
  present circuit's ripple is larger than the earlier circuit's figures and
  is not recorded (see Supply ripple).
- IIP3 at Vc = 1.0 V is +7.9 dBm at tt and +6.6 dBm at ss_hot, which meets
  the 0 dBm row but misses the +10 dBm stretch row.
- CI time depends on the machine: 26 minutes for a clean-clone run of
  5f59cb8 on an idle 8-core machine, 41 minutes for that of 116b763 on a
  shared one, against the specification's aim of 30 minutes. The transient
  benches with the 1 GHz tone dominate, and `enable` most, because it reads
  over nearly its whole length.
- The layout's resistance figures (the layout note's RC confirmation) are
  relative. Magic's contact model differs from the kit's, so they compare
  drawn resistors with one unit drawn alone, not with the model.
- Only the core (RF path and replicas) is drawn. The OTAs, the bias cell and
  the control cell are schematics with estimated wire loads, so their
  parasitics, the area of the IP and its pin placement are still open.
- Enable and power-up are not glitch-free. Until the bias is up, the cell
  is a pad of about 6 dB at power-up whatever Vc asks for. The output stays
  more than 0.5 dB over its final value until 0.28 us (ff_cold) to 1.44 us
  (ss_cold) after the supply reaches 90 % (0.78 us at tt), up to 12.5 dB
  over, and at en rising for up to 0.47 us, ending up to 1.88 us after en,
  up to 7.4 dB over (not converged; see Enable). These times assume the
  reference current flowing from the start of the supply ramp. A PA
  driver behind the IP must stay off, or its own gain low, until the enable
  time has passed, counted from the last of en rising, the supply reaching
  90 % and the reference current arriving.
- A control step from 0.1 to 1.0 V first makes the output about 1 dB
  hotter for about 60 ns before the attenuation rises (see Curves).

## Model

`model/sesvat.sv` is a real-number SystemVerilog model of attenuation and
S11 against Vc and frequency, for system simulation of the transmit chain.
Its parameters are named as in the circuit (the divider ratio, I_rep, the
replica ratio, the arm resistance, the match factor and three parasitic
capacitances) and are fitted at each corner by the `model` testbench from
DC, 10 MHz and 1.5 to 3 GHz runs of the whole circuit. It covers Vc from 0
to 1.2 V and 10 MHz to 3 GHz, and raises out_of_range outside that. The
model ignores level dependence, supply ripple, mismatch and transients.
The model sweep record gives its attenuation and S11 over that whole range
at every corner (`make model-sweep`).

## Integration

Place `xschem/sesvat.sym` in the transceiver's schematic. It is a subcircuit
symbol whose netlist line reads
`x1 vdd vss en vc ibias rf_in rf_out sesvat`, and it adds an `.include` of
netlist/sesvat.spice, found from the symbol's own folder, instead of
descending into a schematic, because the top level is written in SPICE. The
leaf cells' netlists (`make netlists`, build/xschem) and the core's
extraction (`make layout`) must be included too, as the testbenches do.

| pin | what to connect |
|---|---|
| vdd, vss | the transceiver's 1.8 V analog supply and its ground |
| en | a CMOS logic level from the transceiver's control |
| vc | the power-control DAC, 0.1 to 1.0 V, source resistance up to 1 kohm |
| ibias | 10 uA sunk from a bandgap voltage over a res_generic_po of the same sheet as the arms, flowing from the start of the supply ramp; the enable and power-up times assume it, and with a later reference the PA driver's wait counts from its arrival |
| rf_in | the 50 ohm stage ahead, DC at 0 V |
| rf_out | the PA driver's 50 ohm input, DC at 0 V; keep the driver off for 2.5 us after the last of en rising, the supply reaching 90 % and the reference current arriving (see Enable) |

To refresh this datasheet after a whole run, `make datasheet` runs the
datasheet's own testbenches at tt and plots from build/signoff/sesvat (the
folder of `signoff run signoff/sesvat.toml`, or another given as
DATASHEET_RUN). The plot script looks under every folder it is given for
spec/BENCH/CORNER/ and spec/BENCH/CORNER_sample_N/, which is where
`signoff sim --out` leaves each bench's files. The specification table is
typed in from that run's spec/table.md.