# Layout: the linearity replica read through its own wiring

OTA_lin used to compare d_ref with the rep port, and I_rep reached the
replica and left it through the same metal. A resistance extraction of
a9e4d70 (`make layout-rc` netlist, tt, 55.6 uA into rep, every replica gate
and g_br at the same voltage) reads:

| gates | rep to vss above the capacitance-only netlist | bridge R1 above the capacitance-only netlist |
|---|---|---|
| 1.0 V | 22.84 ohm | 4.85 ohm |
| 1.3 V | 22.64 ohm | 4.80 ohm |

A half-size replica that copied the bridge would read 9.7 and 9.6 ohm. The
rest, about 13 ohm, is the rep bus and the source return, each through one
via3 cut and a long fourth-metal riser. The loop sets the replica 13 ohm low,
so R1 is about 6 ohm low at every Vc. The sparam testbench at tt with the
resistance extraction in place of the capacitance-only core reads 2.44 dB at
Vc = 0.1 V and 0.76 dB of law error, against 3.15 dB and 0.12 dB on the
capacitance-only netlist. No signed-off run saw it, since the sign-off
extraction holds capacitance only.

## Fix

The replica is now Kelvin-sensed on its own drain and source buses, midway
between its two halves, and I_rep is forced from the ends of those buses
(see "Layout: the RF core", section "Linearity replica force and sense").
OTA_lin reads rep_s, and the Vc divider returns through rep_g. The
`core_rc` testbench reads the result at every corner. At tt the sparam
deck with the RC netlist now reads 3.17 dB at Vc = 0.1 V and 0.22 dB of law
error.

## Metal resistors as net separators

rep, rep_s, rep_g and vss must be four nets for LVS, so each sense line or
force path needs a device between it and the bus it shares. We first used
the kit's res_generic_m3 (0.75 x 0.5 um) in the force paths. DRC and LVS
passed, but Magic's resistance extraction crashed with a segmentation
fault on the flattened core. A res_generic_m4 in its place crashed the same
way, and so did painting the resistors over as plain metal, which leaves two
ports on one net. The separators are now res_generic_po, 8 x 1.65 um with
the contact rows at the body (about 23 ohm): R_frep in series with the
I_rep source, where the force path costs 1.5 mV of the mirror's headroom,
and R_sg in the rep_g sense line. With its wiring the rep_g line first read
57 ohm, mostly single via cuts and a 0.3 um first-metal line, so the
divider's current made d_ref 0.57 % high. A wider line with via arrays
reads 40 ohm (0.40 %). The generator's
default heads first put the contact rows 1.9 um from the body, which the
model does not see. The force path then read 56 ohm in the RC extraction,
against 27 ohm with the contacts at the body.

## Reading the copy, not the centring

The first version of `core_rc` compared the replica's DC resistance with the
bridge's small-signal resistance, each at its own gate as the loop sets it.
That folds centring into the figure. It read 2.06 % at Vc = 1.0 V at tt, of
which 1.7 % is present in the capacitance-only netlist as well. The bridge is
now read at the replica's own gate voltages and drop (segment A on g_lin, B
on tapb, forced to the replica's drop with the arms' current taken off), so
the figure holds only what the layout adds. Centring stays covered by the
law rows.

## A nodeset on the force node

The devices testbench holds two copies of the replica loop with ideal
amplifiers and had a .nodeset of 2.5 and 25 mV on rep. With R_frep in the
force path rep sits about 1.3 mV above rep_s at Vc = 0.1 V. With the
nodeset left on rep, every point of the gate sweep needed gmin stepping,
and the run at tt was stopped after 11 minutes (under one minute in
a9e4d70). With the nodesets on rep_s, where the loop holds the drop, no
point needs it, and a shortened sweep gives the same figures as before.

