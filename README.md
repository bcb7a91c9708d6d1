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
segments. The second one's gate sits lower by an amount that grows with Vc,
so at full attenuation the first segment alone sets R1 with enough overdrive
to keep its replica in deep triode. Two feedback loops set the gates from DC
replicas. The linearity loop forces the drop of a half-size replica of the
bridge to Vc/40 at a current copied from ibias, which makes the bridge
resistance R1 = 225 ohm per volt and lets it track the arms' sheet
resistance. The matching loop holds a replica bridged-T scaled by 8 at
R1·R2 = (50 ohm)². Each replica's gate is offset from the RF device's by n
times its own mean channel potential, through R_off (fed by a V-to-I that
sinks d_ref/R_x) and R_soff, so that a device that conducts DC copies one
that does not.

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

## Ports

The top level is `.subckt sesvat vdd vss en vc ibias rf_in rf_out` in
`netlist/sesvat.spice`.

| pin | direction | range | notes |
|---|---|---|---|
| vdd | supply | 1.7 to 1.9 V | |
| vss | ground | 0 V | also the substrate |
| en | input | 0 or vdd | high: working; low: muted (bridge off, shunt on) and powered down |
| vc | input | 0.1 to 1.0 V | draws at most 3 uA at 1.0 V |
| ibias | input | 10 uA sunk at nominal sheet | a bandgap voltage over a res_generic_po, so it tracks the arms; the pin sits near 0.9 V |
| rf_in, rf_out | RF | 50 ohm, DC at 0 V | DC-coupled |

## Cells

| cell | file | contents |
|---|---|---|
| sesvat_core | `xschem/sesvat_core.sch` | arms, bridge in two segments (8 × 3.25/0.15 um each), shunt (32 × 3.25/0.15 um), gate feeds, linearity replica (N = 2), matching replica (K = 8), centring chain R_offa, R_shift, R_offb, and R_soff |
| sesvat_ota_lin | `xschem/sesvat_ota_lin.sch` | two-stage Miller OTA, PMOS input, 0.81 pF with nulling resistor; used for the linearity loop and the V-to-I |
| sesvat_ota_mat | `xschem/sesvat_ota_mat.sch` | two-stage Miller OTA, 1500 um² input devices for offset, 0.75 pF |
| sesvat_bias | `xschem/sesvat_bias.sch` | ibias diode, cascoded I_rep and I_m mirrors, OTA biases scheduled from vc, power-down |
| sesvat_ctrl | `xschem/sesvat_ctrl.sch` | 39:1 divider to d_ref, V-to-I output device and R_x, enable buffers, mute clamps |

Every MOS carries its junction areas, and estimated wire loads stand as
`cwire_*` capacitors until the core is drawn. Design failures met on the way
and their fixes are in `doc/notes/`, and the review of the plan is in
`doc/design_review.rst`.

## Results

RESULTS_TABLE

## Running

The project needs ngspice, xschem, the SKY130 kit under `PDK_ROOT` and the
sign-off tool `signoff`, with Python 3 and the packages in
`requirements.txt`. On a fresh machine:

| command | what it does |
|---|---|
| `make characterise` | installs the Python packages, netlists the schematics and runs `signoff run signoff/sesvat.toml`, every bench at every corner |
| `make test` | the same, after the unit tests of the measurement code; this is what CI runs |

The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is listed, with its figure
and reason, in `signoff/pending`. While designing, `make sim BENCH=main
CORNER=tt` runs one testbench at one corner.

The testbenches are plain ngspice decks in `benches/`. Each drives the top
level with 50 ohm ports, vc through 1 kohm, and ibias from an ideal 1.2 V
over a res_generic_po at the same corner and temperature, its current copied
into the pin. Figures are extracted from the waveforms by the Python package
`measure/`, which has its own tests in `tests/`. `signoff/sesvat.limits.toml`
is a copy of the locked limits, made by `make lock`.
