# Layout: the RF core

`make layout` runs layout/sesvat_core.tcl in Magic. The script places the
kit's own generated devices, draws the straps, buses and taps between them,
and writes build/layout/sesvat_core.gds and our own extracted netlist
build/layout/sesvat_core.spice. signoff's drc (Magic and KLayout), lvs (netgen
matches the devices and nets) and pex pass on it. The cell is 318 x 131 um,
41,759 um² (the first cut was 69,520 um²). The picture is
doc/sesvat_core_layout.png (`make layout-png`).

## Floorplan

The RF core sits in a centre column, with a replica block of 4 x 4 resistor
units on each side behind a 7 um routing channel. From top to bottom, the
centre column holds:

- the bridge gate buses and, above the left block, the five bridge gate
  feeds lying along x;
- the rf_out bus (metal 2 and 3, 3 um), the bridge row in its tap ring, and
  below it the linearity replica's source and drain buses, the mout and
  mrep buses and the rf_in bus;
- R_a and R_b side by side;
- the mid plate, the shunt row in its tap ring, and below it the shunt's
  vss bus (3 um) and mmid bus.

The RF ports are on the block's top edge, straight above the arms. Each
arm's upper head carries a via stack to a metal 4 plate as wide as the arm
(20 um), which runs up over the bridge to its port. R_a's stack reaches
into the rf_in bus, and R_b's plate lands on the rf_out bus above the
bridge row. The lower heads of both arms share one plate of metal 1 and 2,
with vias over both heads, that covers the shunt's mid bus directly below.

The shunt's source bus drops on a metal 4 plate as wide as the row, which
reaches the vss bus under the array. The vss port is labelled on that plate
over the source bus, and the shunt's tap ring lands on it at both ends.

The matching replica's terminals all leave the array at its bottom edge. Under the
array run the mmid bus (metal 3, from R_mb to R_ma under the centre) and
the vss bus (metal 3, whole width). The channels carry metal 4 risers:
mmid up to the shunt's mmid bus, vss up to the bridge's vss bus, ring and
gate bus, and mrep up to the bridge on the right (joined to R_ma's stack on third metal,
under the replica's vss plate), mout on the left. The
shunt gate buses and the two shunt feeds lie under the array, and the
shunt's metal 1 gate risers run down past its source buses to them.

## Linearity replica force and sense

The replica's four instances sit in two groups, left and right of M_mbr.
Their drains share the rep_s bus and their sources a bus of their own (both
third metal, 0.75 um, the top two buses under the row), and the bridge row's
dummies drop onto the tap ring instead. Each sense tap is a via stack on its
bus in the gap beside M_mbr, midway between the two groups. With equal
groups the sensed voltage is then exactly the mean of the two groups' bus
voltages, wherever the current enters the bus, so the bus between the
groups drops out of the reading. The sense lines run on first metal under
the stripes to the left channel.

- Force: I_rep enters the left end of rep_s through R_frep, a
  res_generic_po of 8 x 1.65 um low in the left channel, reached by a 1 um
  second-metal drop with via arrays at both ends. It leaves the right end of
  the source bus, which widens to 2.6 um beyond the row, onto a fourth-metal
  plate over the right inner dummy column (20 um wide), and the plate lands
  on the vss bus under the array through a via array. No force path has a
  single cut.
- Sense: rep_s ends in a port at the left channel. rep_g drops on second
  metal to R_sg, the same device as R_frep, and its port is on R_sg's far
  end.
- R_frep and R_sg keep rep, rep_s, rep_g and vss four nets for LVS. Kit
  metal resistors would need less room, but Magic's resistance extraction
  crashes on them (see "Layout: the linearity replica read through its own
  wiring", section "Metal resistors as net separators").
  The rep_g line (0.6 um of first metal, a 0.8 um drop with via arrays)
  reads 40 ohm with R_sg in the RC extraction. It carries the divider's
  current (Vc / 400 kohm), so d_ref is 0.40 % high, which core_rc
  includes. The force path from rep to rep_s reads 27 ohm, 1.5 mV
  of the I_rep mirror's headroom, and the return to vss 2.1 ohm.

The bridge's own buses were not changed. With every bridge and replica
channel replaced by a short in the RC netlist (tt, a one-off run), the
bridge's series path from rf_in to rf_out reads 4.65 ohm (contacts,
stripes and buses) and the replica's sensed path over N = 2 reads
4.74 ohm, so the bridge carries no more in series than its copy. The
buses alone were not separated from the stripes and contacts. An estimate
from the drawn widths (third and second metal, 3 um, fed from the arm
plates over 20 um of their 41 um) puts them at 0.2 to 0.35 ohm in all,
so the 0.2 ohm aim for them is not shown to hold. `core_rc` reads the
bridge with its buses, so its figure holds whatever they add.

## Matching

- All transistors are nfet_01v8 with 2.75 um fingers, L 0.15, fingers
  vertical, every generated instance on its own diffusion 0.8 um from the
  next, so each copy sees the same edges as the fingers it copies.
- Bridge row, mirrored about the centre: dummy, B4, A2, linb4, lina2, A2,
  B4, mbrb1, then M_mbr's one finger at the centre and the mirror image, so
  each replica half and slice shares the bridge's centroid.
- Shunt row: M_sh in six parts of 8 fingers, three on each side of M_msh,
  which is one 6-finger device at the row centre, so both share the row's
  centroid. The slice was first spread as six one-finger devices between
  the parts. We gathered it because its stripes must be shared by two
  fingers as the shunt's are (see the resistance check below). Both rows
  end in two-finger dummies tied to vss.
- Each replica resistor is a serpentine over two adjacent columns, up four
  rows and down four. Rows are joined end to end by metal 1 straps as wide
  as the unit (about 0.01 ohm a joint), because thin links between distant
  units were what spoilt the first cut.
- R_ma and R_mb sit next to the channels as a mirrored pair, R_mt and R_ref
  outside them as a second mirrored pair, so each pair sees the same
  surroundings.
- The column order puts mout's two terminals (R_mb, R_mt) in one strap and
  mrep beside mref, so the only net that crosses the centre is mmid, which
  runs under the shunt where its slices take it too.
- R_a and R_b are a mirrored pair at the centre, between the bridge and
  shunt rows.
- Dummy columns close both sides of each block: poly strips with the same
  heads as the units, tied to vss through a metal 1 spine. Floating strips
  left the extracted netlist without a DC path, and the core bench's
  operating point never converged.

A mirrored pair cancels no linear gradient between its two members, and the
arms, unlike the replica units, have no neighbouring units. Neither is
checked beyond the figures below.

## Resistor unit

Every poly resistor of the RF path and the matching replica is built from
one res_generic_po unit, W 20 um and L 19.55 um, drawn by the kit's
generator with `res_to_endcont 0.165`. The generator puts one row of 58
poly contacts at each end. We extend the poly head by 0.68 um beyond each
end and draw two more rows of 58 contacts there, 0.34 um apart, under local
interconnect and metal 1 that cover the whole head (3 x 58 contacts per
end).

A row behind the first is reached through 0.17 um of poly, so each end is
a ladder, not 174 contacts in parallel:

    end = p0 + c (p² + 3pc + c²) / (p² + 4pc + 3c²)
    c = rcp1 / 58,  p = sw_rp1 x 0.34 / (W - 0.056),  p0 = sw_rp1 x 0.08 / (W - 0.056)

p0 is the poly between the body and the first row, which the first cut
left out of both netlists. The model is r_tot = sw_rp1 L / w_eff + r, and
r carries both ends: r = 2 end for R_a and R_b, 16 end for the replica
resistors of 8 units (L 156.4 um). The schematic writes the expression out
in sw_rp1 and rcp1, and the layout script appends the same r to each of
the 34 unit lines. L is set so that the unit is 50 ohm at tt. The script
prints this table from the kit's parameter files:

| res corner | body | ends | ends' share | unit | unit against the body, from tt |
|---|---|---|---|---|---|
| typical | 47.25 ohm | 2.76 ohm | 5.5 % | 50.01 ohm | |
| low | 41.27 ohm | 1.53 ohm | 3.6 % | 42.80 ohm | -2.0 % (first cut -5.2 %) |
| high | 54.50 ohm | 3.76 ohm | 6.4 % | 58.26 ohm | +1.0 % (first cut +2.8 %) |

Neither the kit's model nor Magic gives the body (under the resistor
marker) any capacitance to substrate. The script computes it from the
PDK's values for poly over field oxide in its typical rescap file:
crpf_precision (1.06e-4 F/m², the same area value as its cap_p2ps model)
over 20 x 19.55 um gives 41.4 fF, and crpfsw_precision_16_2 (6.97e-11 F/m)
along the two long edges gives 2.7 fF, so 44.2 fF per unit. The extracted
netlist carries half of it at each end of every unit as a plain capacitor
to vss, as Magic's own capacitances are, because the kit's cap_p2ps is a
device that fails the match with the schematic. For the same reason the
schematic shows them (C_b*) but does not netlist them. They are nominal
values and do not follow the cap corners (the kit's sw_fox_poly_cap moves
them by 19 %).

A plain ngspice run of the kit's model with this r gives 50.01, 42.80 and
58.26 ohm at tt, ll and hh (27 C). The first cut's ends, contacts and p0
together, were 10.8 % of the unit at tt.

The contacts alone (the ladder without p0) are 2.37 ohm, 4.7 % at tt, and
the core bench, which reads the share by setting rcp1 to zero, gives the
same 4.7 %. The 4 % aimed for is not reached. At 20 um width the ladder
cannot fall below 4.3 % however many rows are added, since every row behind
the first is reached through 0.82 ohm of poly. Three rows on a 24 um unit
would give 3.9 %, at 44 % more array area, which we did not do.

## Resistor readings from the RC extraction

`make layout-rc` (recorded by hand, not in CI) runs Magic's extresist on the
flattened layout, with ports added at the mid, mmid and mout junctions, and
on one unit drawn alone with the array's terminal straps. ngspice at tt,
27 C, reads each resistor with 1 mA in and the far end at 0 V, every
transistor off, and the shunt path with g_sh at 1.8 V on both the RC and
the capacitance-only netlist.

| reading | RC extraction | units alone, as extracted | model |
|---|---|---|---|
| rf_in to mid (R_a) | 51.32 ohm | 50.84 ohm | 50.01 ohm |
| rf_out to mid (R_b) | 51.34 ohm | 50.84 ohm | 50.01 ohm |
| mrep to mmid (R_ma) | 408.42 ohm | 406.73 ohm | 400.04 ohm |
| mmid to mout (R_mb) | 408.78 ohm | 406.73 ohm | 400.04 ohm |
| mout to vss (R_mt) | 409.40 ohm | 406.73 ohm | 400.04 ohm |
| mref to vss (R_ref) | 408.94 ohm | 406.73 ohm | 400.04 ohm |
| mid to vss, shunt on | 8.46 ohm | | 5.86 ohm |

The first cut read 107.5 ohm rf_in to rf_out, 2312 ohm for R_ma + R_mb +
R_mt and 693 ohm for R_ref.

- Magic reads a unit alone as 50.84 ohm, 1.7 % above the model, because it
  takes 152 ohm per poly contact and 9.3 ohm per mcon against the kit's
  145.3 ohm per contact, and lumps each contact region into one resistor.
  This is common to every unit.
- Against that reference, each arm is 0.5 ohm above its unit and each
  replica resistor 0.4 % to 0.7 % above eight units. The ratios are R_ma /
  R_a 7.958, R_mb / R_b 7.962 and R_mt / R_ref 1.001.
- Against the model's 50 and 400 ohm, the arms are 1.3 ohm high and the
  replica resistors 2.1 % to 2.3 % high, so the 1 ohm and 1 % targets hold
  only against the unit as Magic extracts it.
- extresist gives the same head between 1.8 and 3.8 ohm depending on where
  the net's nodes fall, and readings moved by up to 0.7 % when we widened
  buses away from the units. We trust the wiring figures to a few tenths of
  an ohm only, and kept the buses that read most evenly.
- The shunt path reads 2.60 ohm more in the RC netlist than in the
  capacitance-only one. Nearly all of it is the transistors' own diffusion
  contacts, which Magic gives 185 ohm each (34 ohm per 2.75 um stripe).
  Shorting the metal ends of the stripes together in the RC netlist, mid to
  the drain stripes is 0.05 ohm and the source stripes to the vss port
  0.02 ohm (a one-off analysis, not part of the target).

In Magic's view a stripe shared by two fingers of M_sh carries twice the
current of a one-finger slice's stripe. With the slice as six one-finger
devices, per finger the main shunt had about twice the contact resistance
of its copy (136 against 68 ohm per finger), so R2 at Vc = 1.0 V would sit
about 1.4 ohm above its target, worth about 0.35 dB less attenuation, and
the capacitance extraction does not show it. The slice is now one 6-finger
device, whose stripes are shared like the 8-finger parts of M_sh: 119
against 122 ohm per finger by the same count. Whether the kit's device
model already holds part of this contact resistance is not known here, so
the figures are the layout's difference, not an absolute error. The RC
readings above are of the first layout of this cut; after the change the
arms, replica resistors and the shunt path read the same to 0.1 %
(`make layout-rc` on the changed script). The table is of a9e4d70, and
`make layout-rc` on this branch gives it again to 0.02 ohm.

## Replica against bridge (core_rc)

The `core_rc` testbench runs Magic's resistance extraction of the drawn core
(benches/core_rc.tcl on the cells that `make layout` leaves) and reads it
with ngspice at the corner. Both loops are held on the RC netlist as in the
core bench, with d_ref referred to rep_g and the divider's current flowing
into rep_g. At Vc = 0.1, 0.55 and 1.0 V it prints two signed errors, and
the worst of each is a row of the core's configuration (at most 2 %):

- lin_err_pct: the replica's sensed resistance ((rep_s - rep_g) / I_rep)
  over N = 2 against the bridge's R1. A second copy of the RC netlist puts
  segment A on the loop's g_lin and B on its tapb, forces rf_in to the
  replica's drop with rf_out at vss, and takes the arms' current at the same
  voltage off its current. Both devices then sit at the same gates, source
  potential and drop, so centring is no part of the figure.
- mat_err_pct: the matching replica's input voltage at I_m against the RF
  bridged-T's at 8 I_m, with the same gates (shunt on g_mat) and rf_out
  terminated in R_ref / 8 as read at mref.

Magic's extresist reports an error on rep and rep_g, which hold nothing but
one terminal of R_frep or R_sg and a label, and leaves them lumped. Those
two terminals' contacts (about 7 ohm each) are then missing from the RC
netlist, which matters only for the rep_g line's share of d_ref.

It also prints the excess of the replica's sensed resistance and of R1 over
the capacitance-only netlist at the same gates, and R1 itself. Magic gives
each diffusion contact 185 ohm and each poly contact 152 ohm, and whether
the device model already holds contact resistance is not known, so only the
comparison of a replica with what it copies is meaningful here.

Worst of Vc = 0.1, 0.55 and 1.0 V, and the excesses at Vc = 0.1 V (replica
over N = 2):

| corner | lin_err, a9e4d70 | lin_err, this branch | mat_err, a9e4d70 | mat_err, this branch | replica / 2 above C-only, a9e4d70 | replica / 2, this branch | bridge above C-only |
|---|---|---|---|---|---|---|---|
| tt | +40.7 % | -0.29 % | 1.28 % | 1.31 % | 11.51 ohm | 4.85 ohm | 4.79 ohm |
| ss_cold | +37.3 % | -0.32 % | 1.17 % | 1.21 % | 11.52 ohm | 4.87 ohm | 4.79 ohm |
| ss_hot | +31.9 % | -0.33 % | 1.08 % | 1.11 % | 11.52 ohm | 4.87 ohm | 4.80 ohm |
| ff_cold | +52.2 % | -0.26 % | 1.52 % | 1.54 % | 11.51 ohm | 4.84 ohm | 4.78 ohm |
| ff_hot | +40.3 % | -0.29 % | 1.39 % | 1.42 % | 11.51 ohm | 4.84 ohm | 4.79 ohm |

The linearity error of a9e4d70 is worst at Vc = 0.1 V and that of this
branch at 0.55 or 1.0 V, where segment A's contacts carry R1 alone and the
replica reads 2.2 ohm more than twice the bridge's excess (tt).

Before is a9e4d70 read by a one-off copy of the same deck (the replica read
from rep to vss, since it had no sense ports, and the bridge gates from a
kit R_offa beside the netlist because tapa had no label). After is this
branch, `signoff run signoff/sesvat_core.toml`. In a9e4d70 the replica read
more than twice the bridge's excess at every corner, and the loop set R1
low by the difference. Now the replica's excess over N = 2 equals the
bridge's to within 0.08 ohm at Vc = 0.1 V.

With every gate at one voltage and 55.6 uA in the replica (tt, RC against
capacitance-only netlist, `make layout-rc` netlist for a9e4d70):

| gates | replica above C-only, a9e4d70 | replica above C-only, this branch | bridge above C-only |
|---|---|---|---|
| 1.0 V | 22.84 ohm | 9.78 ohm | 4.85 ohm |
| 1.3 V | 22.64 ohm | 9.69 ohm | 4.80 ohm |

What the RC extraction moves in the whole circuit was read once at tt, by
rerunning the sparam testbench's deck with the RC netlist of the core in
place of the capacitance-only one (outside CI):

| figure (tt) | a9e4d70, C-only | a9e4d70, RC | this branch, C-only | this branch, RC |
|---|---|---|---|---|
| att_vc010_db | 3.149 | 2.444 | 3.155 | 3.169 |
| att_vc055_db | 10.854 | 10.614 | 10.867 | 11.024 |
| att_vc100_db | 14.633 | 14.678 | 14.647 | 14.945 |
| law_err_db | 0.123 | 0.755 | 0.109 | 0.215 |
| s11_db | -21.57 | -18.76 | -21.56 | -19.24 |
| s11_3g_db | -18.19 | -15.48 | -18.18 | -15.96 |

The C-only columns leave out the body capacitance, which the RC netlist
does not hold either. This branch's columns were run before the rep_g line
was widened, which moves d_ref by 0.17 %.

In a9e4d70 the RC extraction takes 0.7 dB off the low end and puts the law
error at 0.76 dB. In this branch it moves the low end by 0.01 dB and the
law error by 0.11 dB. What remains is at the high end (0.3 dB more at
Vc = 1.0 V, hidden in a9e4d70 under the replica's error) and in S11 (2.3
to 2.8 dB worse to 2 GHz). The matching replica reads 1.1 to 1.5 % above
the RF bridged-T in core_rc in both layouts, and the loop's leverage
multiplies that 5 to 7 times in R2, which at Vc = 1.0 V is worth about
0.25 dB. This is the likely source, but it was not traced further here.

## Node capacitances

From our extracted netlist, with the body capacitance of the resistor
units (pex: 2489 fF including 1502 fF of bodies, 1034 fF in a9e4d70):

| node | this branch | of which bodies | a9e4d70 |
|---|---|---|---|
| rf_in | 120.2 fF | 22.1 fF | 97.6 fF |
| rf_out | 110.2 fF | 22.1 fF | 88.0 fF |
| mid | 110.0 fF | 44.2 fF | 65.8 fF |
| mrep | 85.6 fF | 22.1 fF | 49.8 fF |
| mmid | 133.6 fF | 44.2 fF | 91.4 fF |
| mout | 103.9 fF | 44.2 fF | 58.6 fF |

The replica resistors' other 265 fF each sit on their inner unit joints.
Of these, 38 fF lie between rf_in and rf_out, mostly the bridge's own
interleaved stripes.

Whole circuit, extracted core, this branch, without and with the body
capacitance (one-off rerun of the same decks without the Cbody lines):

| figure | without | with |
|---|---|---|
| S11 to 3 GHz, ss_hot | -16.84 dB | -15.65 dB |
| S11 to 2 GHz, ss_hot | -18.79 dB | -18.30 dB |
| matching loop phase margin, ff_cold | 65.6 deg | 64.4 deg |

## Core bench

`signoff run signoff/sesvat_core.toml` on our extracted netlist of this
branch, with the body capacitance:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| att_vc010_db | 3.08 | 3.11 | 3.19 | 3.09 | 3.12 |
| att_vc100_db | 14.72 | 14.64 | 14.85 | 14.81 | 14.86 |
| law_err_db (at most 1) | 0.115 | 0.120 | 0.188 | 0.204 | 0.174 |
| s11_db | -19.6 | -19.0 | -18.1 | -18.7 | -20.0 |
| s11_3g_db | -16.2 | -15.8 | -15.2 | -16.5 | -16.6 |
| contact_share | 0.047 | 0.057 | 0.057 | 0.028 | 0.028 |

At tt a9e4d70 read 3.06 and 14.72 dB, 0.125 dB of law error, -21.2 and
-17.7 dB. The S11 figures moved with the body capacitance.

## What was run and what was not

Run on this branch: `make netlists layout`, `signoff run
signoff/sesvat_core.toml` (DRC, LVS, pex, core_law and core_rc at the five
corners, and the planted layout fault, which LVS refuses: SIGNOFF PASS),
`signoff sim signoff/sesvat.toml sparam loop_lin loop_mat devices` at tt,
ss_hot and ff_cold, the unit tests, and the one-off runs named above (the
a9e4d70 copies of the core_rc deck, the sparam deck at tt on both RC
netlists, and the decks without the body capacitance).

Also run: `make layout-rc` and `make layout-png` on this branch.

Not run: the whole sign-off of the circuit and the crossings, and the
antenna rules.
