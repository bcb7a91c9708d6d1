Design review
=============

The plan was reviewed twice before circuit work, the changes that the first
transistor-level cut made to it once more, the plan for the crossed corners
and the drawn core a fourth time, and the resized devices and resistor unit
a fifth time, each time by reading and hand arithmetic only. Each finding
below is a failing case worked through the plan, with its severity, the
change it led to, and the testbench or run of the configurations under
``signoff/`` that shows whether it is fixed. Two tables hold cases found
in runs on the extracted core rather than by review. Two more hold the
review of the landed design, with resistance extraction and transient runs,
and the cases that its fixes met. The last holds the review of the sensing
and low-end work, with the converged transient readings. Measured
figures are in the README's results table and in ``signoff/pending`` where
a row is still missed.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The matching replica's input resistance moves only 0.15 to 0.21
       times as fast as R2, so an OTA_mat offset of 0.5 mV on a 10 mV
       replica level moves attenuation by 0.75 dB sigma at Vc = 0.55 V.
     - serious
     - Replica level raised to 25 mV (I_m = 62.5 uA into K R_a = 400 ohm,
       K = 8), OTA_mat input devices sized for about 0.25 mV sigma,
       resistor and I_m copies budgeted with the same leverage.
     - ``mismatch`` (30 samples at every corner)
   * - 2
     - At Vc = 1.0 V the matching loop factor is 0.002 to 0.003, so a
       100 MHz OTA leaves 0.3 to 0.8 dB of error 1 us after a step up.
     - serious
     - The higher replica level of case 1 and OTA_mat near 250 MHz,
       sized apart from OTA_lin.
     - ``step_up`` at every corner
   * - 3
     - One compensation of OTA_lin cannot give 55 degrees at Vc = 1.0 V
       (rep node pole near 100 MHz with N = 4) and settle within 1 us at
       Vc = 0.1 V (loop factor 0.0025).
     - serious
     - N = 2, OTA_lin above 130 MHz at the low end, its tail current
       scheduled from Vc about 2 to 1.
     - ``loop_lin`` at Vc = 0.1, 0.55, 1.0 V and ``step_down``, every
       corner
   * - 4
     - A fixed centring offset is right only at Vc = 1.0 V and
       over-corrects R1 by 5.5 to 7 % in mid-range.
     - serious
     - The V-to-I sinks I_off = d_ref/R_x through R_off, so the offset is
       (R_off/R_x) d_ref at every Vc.
     - ``sparam`` (law from 0.19 to 0.91 V in 0.08 V steps)
   * - 5
     - The matching replica's bridge and shunt slices are not centred, so
       R2 is 9 to 11 % high at Vc = 1.0 V and 5 to 7 % low at 0.1 V.
     - serious
     - Each replica device's gate sits n times its own mean channel
       potential above the RF device it copies: a tap on R_off for the
       bridge slice, a fixed I R offset on R_soff for the shunt.
     - ``sparam`` (``att_vc100_db``, ``att_vc010_db``, ``law_err_db``)
   * - 6
     - A bench reference that follows the corner's sheet but not the
       arms' temperature coefficient costs 0.24 dB at ss, 85 C,
       Vc = 1.0 V.
     - serious
     - Every testbench makes ibias as the transceiver does: 1.2 V over a
       kit res_generic_po at the same corner and temperature, copied into
       the pin.
     - every testbench (``benches/fixture.spice``); ``sparam`` at
       ss_cold and ss_hot
   * - 7
     - The bridge was sized for 22.5 ohm at ss, 85 C, which leaves the
       25 mV replica drop at 0.39 to 0.44 of the overdrive at ff, -40 C,
       Vc = 1.0 V.
     - serious
     - Bridge sized for 26 ohm (high poly) at ss, 1.7 V, 85 C with at most
       1.0 V of overdrive, the shunt likewise.
     - ``devices`` at every corner, row ``replica_triode``
   * - 8
     - The 3.5 dB row at Vc = 0.1 V has 0.27 dB of room, 250 uV at the
       OTA_lin input, and a 70 dB OTA uses most of it.
     - serious
     - OTA_lin at least 80 dB over a 0.5 to 1.5 V output, I_rep
       cascoded.
     - ``sparam`` (``att_vc010_db``), ``loop_lin`` (``ota_gain_db``)
   * - 9
     - Replica slices scaled by width fall into other model bins.
     - minor
     - Slices are whole fingers at the RF devices' finger width.
     - the core schematic; LVS of the drawn core later
   * - 10
     - Smaller mismatch terms were low (bridge threshold sigma, overdrive
       at Vc = 0.55 V, OTA_lin offset with its load).
     - minor
     - Carried into the mismatch budget (0.36 dB).
     - ``mismatch``
   * - 11
     - OTA_lin's offset on the 2.5 mV drop at Vc = 0.1 V spreads
       attenuation by about 0.5 dB sigma where the 3.5 dB row has
       0.27 dB of room.
     - minor (yield)
     - None in the circuit. The datasheet gives the spread at 0.1 V.
     - ``mismatch`` (``att_vc010_db``, unlocked)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 12
     - The V-to-I is a third feedback amplifier. Its output device is a
       follower into R_x with a feedback factor up to about 0.4, so an
       amplifier compensated for a small loop factor can cross over near
       100 MHz with no margin, and no testbench opened that loop.
     - serious
     - The V-to-I reuses OTA_lin at 1.25 uA of bias, M_vti runs in
       strong inversion (0.42/4 um) to keep gm R_x low, and a 0.2 pF
       capacitor from g_vti to vx bypasses the pole at vx. A ``loop_vti``
       testbench opens the loop at
       Vc = 0.1, 0.55 and 1.0 V with the real output device, R_x and
       R_off in place.
     - ``loop_vti``, row ``pm_vti`` (55 degrees) at every corner
   * - 13
     - The 25 mV drop must stay under a third of the bridge overdrive at
       Vc = 1.0 V, ff, -40 C (75 mV), while the same width must reach
       26 ohm at ss, 85 C, Vc = 0.1 V within 1.0 V of overdrive. The
       ratio of the two overdrives is larger than one width allows.
     - serious
     - The bridge is two parallel segments. The second segment's gate sits
       lower by I_off times R_shift, so it turns off towards Vc = 1.0 V and
       the first alone sets R1 there. Replica halves and slices take the
       same taps.
     - ``devices`` (``drop_ratio``), row ``replica_triode``, every corner

Third review
------------

The first transistor-level cut changed the plan in six places: OTA_mat's
bias scheduled opposite to OTA_lin's, the V-to-I amplifier and its
compensation, a capacitor on d_ref, a wider single bridge, shorter PMOS
mirrors for start-up, and a larger OTA_mat compensation capacitor. They were
reviewed in the same way, by reading and hand arithmetic only, before the
bridge was split.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 14
     - With one wide bridge the linearity replica runs at a drop ratio of
       0.77 to 0.92 at -40 C, Vc = 1.0 V, so the loop factor is near 0.8
       rather than 0.45, and OTA_lin's nulling resistor no longer keeps
       the high-frequency loop gain under one.
     - serious
     - The two-segment bridge of case 13 brings the ratio to 0.21 to 0.30
       and the loop factor with it. The simulated margin at ff_cold went
       from 59 to 69 degrees.
     - ``loop_lin`` at every corner, Vc = 0.1, 0.55 and 1.0 V
   * - 15
     - No single-segment bridge width can meet the drop ratio, so the row
       cannot be recorded as out of reach while a two-segment trial meets
       it.
     - serious
     - Same as case 13, built before the core is drawn because the slices
       change its common-centroid pattern.
     - ``devices``, row ``replica_triode``
   * - 16
     - Every en rise repeats the bias start-up. The NMOS mirror gate (about
       3450 um^2 on 10 uA) and the I_rep mirror gate (1200 um^2 on
       5.6 uA) charge in turn, so start-up at ss, -40 C could exceed the
       3 us that ``main`` allows before its first reading.
     - minor
     - None in the circuit yet. ``main`` reads the start-up at every
       corner, so a late start shows as a law error at Vc = 0.19 V.
     - ``main`` at every corner
   * - 17
     - OTA_mat's bias at Vc = 0.1 V is formed by subtracting three times
       the schedule current from 20 uA. That branch costs about 30 uW where
       the power row has about 10 uW of room at tt, and it makes the
       low-end bias three times as sensitive to mirror error.
     - minor
     - OTA_mat's rising part is now a copy of the schedule pair's other
       branch on top of a fixed 8.9 uA. Power at tt went from 0.988 to
       0.954 mW, and loop margins moved by less than a degree.
     - ``power`` at tt, ``loop_mat`` and ``step_up`` at every corner

Fourth review
-------------

Before the core was drawn, the plan for crossed corners, mismatch at every
corner, the drawn core and its planted faults was reviewed against the first
cut's netlists and results, by reading and small network calculations only.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 18
     - The kit generator puts plain end poly and one row of poly contacts
       at each end of a res_generic_po. At 5 um wide that is about 58 ohm
       on a 49.5 ohm arm, which neither the model, LVS nor a capacitance
       extraction sees: 13.45 dB at Vc = 1.0 V and S11 of -9.7 dB at
       ss_hot on an ideal network.
     - serious
     - Every arm, replica arm, termination and reference resistor is built
       from one wide unit with its end poly inside the body marker. The
       contacts are carried in the model's own series term at the corner's
       contact resistance, in the schematic and in the extracted netlist,
       and the unit is sized so that body and contacts make 50 ohm.
     - layout note; RC extraction of the core, recorded once;
       ``sparam`` and ``core`` at every corner
   * - 19
     - Two equal bridge segments cannot close both crossings. At ff,
       -40 C, 1.9 V, high poly the drop ratio asks for segment A under
       about 25 um, and at ss, 85 C, 1.7 V, low poly the bridge gate needs
       1.64 V unless the bridge is at least 61 um in all. The shunt needs
       about 22 % more conductance.
     - serious
     - Segment A 8 x 2.75 um, segment B 16 x 2.75 um (66 um in all), shunt
       48 x 2.75 um, replicas scaled with them. Finger counts frozen before
       drawing.
     - ``signoff/sesvat_cross.toml`` (``devices``, ``loop_mat``) at the 12
       crossings; ``doc/crossed_corners.md``
   * - 20
     - Crossing corners added to the main configuration would run every
       locked row there, about 20 minutes of CI more.
     - serious
     - The crossings are a configuration of their own with the short
       testbenches only (``devices``, ``sparam``, ``loop_lin``,
       ``loop_mat``, ``loop_vti``).
     - ``signoff/sesvat_cross.toml``
   * - 21
     - Swapped OTA inputs are not a reliable planted fault, because the DC
       solution can sit at the balanced point and the loop measure then
       errors instead of failing a row.
     - serious (as an example)
     - The planted faults move the DC operating point: a slipped I_rep
       mirror ratio caught by ``sparam``, and a layout slip caught by LVS.
     - the ``[[fault]]`` entries of the configurations
   * - 22
     - One-finger slices cannot both sit at the array centre, and no check
       reads placement.
     - minor
     - The slices are placed as a mirrored pair at the centre of the
       bridge array, stated in the layout note; dummies on their own
       diffusion tied to vss.
     - layout note; LVS of the core

Fifth review
------------

The resized bridge and shunt, the resistor unit and the plan for the drawn
core were reviewed again by reading and hand arithmetic only, against the
specification and the changed plan alone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 23
     - R1 follows the body sheet through ibias, but the unit's contacts
       (10 % of the arm with one row at each end) follow neither the sheet
       nor its temperature. At res low, -40 C, R1/R_a comes out 5.5 % high:
       attenuation at Vc = 0.1 V rises by 0.17 dB and the law error by up
       to 0.41 dB, which takes the worst crossing to about 3.55 dB.
     - serious
     - Two more rows of contacts drawn beyond the generator's row at each
       end. The contacts are 4.7 % of the unit at tt, and the unit moves
       -2.0 % (res low) and +1.0 % (res high) against the body sheet,
       instead of -5.2 % and +2.8 %.
     - ``sesvat_cross`` (``att_min`` 3.36 dB at ss_hot_lowres on the
       extracted core); ``sparam`` at every corner
   * - 24
     - With the contacts the shunt must reach 9.3 ohm rather than 10.4 ohm
       at ss, 85 C, res low, Vc = 1.0 V, the crossing where OTA_mat already
       ran into its rail.
     - serious
     - The contact rows of case 23 bring the target back within 2 %, and
       the 48-finger shunt leaves OTA_mat regulating at every crossing.
     - ``loop_mat`` in ``sesvat_cross`` (64.1 degrees worst, extracted
       core)
   * - 25
     - A capacitance extraction misses series resistance in the shunt path,
       which the shunt's slice does not copy. Each ohm costs about 0.25 dB
       at Vc = 1.0 V, and 0.5 ohm would take the worst case under 14 dB.
     - serious
     - The arms land on one wide plate over the shunt's drain bus, and the
       shunt's source drops on a metal 4 plate as wide as the row. A
       resistance extraction recorded once reads 0.05 ohm from mid to the
       shunt drains and 0.02 ohm from its sources to the vss port. That
       extraction also gave the shunt's shared diffusion stripes twice the
       contact resistance per finger of one-finger slices, worth about
       1.4 ohm of R2 at Vc = 1.0 V. The slice is therefore one 6-finger
       device at the row centre, whose stripes are shared as the shunt's
       are.
     - ``make layout-rc``, recorded in the layout note; ``att_max`` at every
       corner and crossing

Found in the extracted runs
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 26
     - With the extracted core, ``main`` reads 0.42 dB of law error at tt
       and 0.50 dB at ss_cold, against 0.26 and 0.14 dB on the schematic,
       all of it at Vc = 0.91 V, while ``sparam`` reads at most 0.22 dB.
       A 2 us run at Vc = 0.91 V, tt, gave 13.74 dB with the -15 dBm tone
       of ``main`` and 14.00 dB with a -35 dBm tone, with the replica nodes
       equal to 1 uV in both. The loops are not disturbed, so the
       attenuation falls with level in the RF path itself. Segment B runs
       in weak inversion there, where the swing raises its mean
       conductance.
     - minor
     - None yet. The row holds with 0.5 dB to spare at every corner. The
       datasheet must give attenuation against input level at high Vc.
     - ``main`` at every corner

Found in the model, enable and datasheet runs
---------------------------------------------

These cases come from the runs that built the model, the enable testbench
and the datasheet, on the extracted core with the other cells as
schematics. The enable cases were worked on in three trials, recorded in
the enable note; none of them is in the circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 27
     - After en rises, OTA_lin is biased from nb about 1 us before I_rep
       arrives through pr (about 9 pF charged by 5.6 uA). It waits at its
       lower rail, and when I_rep arrives g_lin overshoots to 1.6 V against
       0.9 V final. The matching replica follows g_lin, so g_mat falls at
       the same moment. The output passes 5.4 to 6.8 dB over its final
       value at en rising and 9.8 to 12.2 dB at power-up.
     - serious
     - Open after three trials: longer clamps (5.3 dB), a soft start of
       OTA_lin with a shunt hold timed from I_rep (0.11 to 1.83 dB at four
       corners, but ``main`` 3.05 dB at ss_hot), and a fast start sensed
       from the mirrors with an I_rep clamp (0.80 dB at ss_hot, 5.2 dB at
       ss_cold). The next trial must hold OTA_lin's output stage until its
       first stage is biased.
     - ``enable`` (own row ``enable_excess``, open in ``signoff/pending``)
   * - 28
     - At power-up the shunt clamp lets go with en_i, before OTA_mat is
       biased, and its 1/0.5 um device holds g_sh at only 1.3 to 1.4 V
       against OTA_mat. The shunt is off while the bridge starts.
     - serious
     - Part of case 27. A strong shunt hold (8/0.15 um PMOS) released from
       a copy of the I_rep mirror worked in the second and third trials
       and should be kept in the next one.
     - ``enable``
   * - 29
     - Any hold that counts from the arrival of I_rep lands after
       ``main``'s first reading at ss_hot, where I_rep arrives 2.4 us after
       the supply.
     - serious for any fix
     - A start-up path sensed from the mirrors brings I_rep to 1.2 us at
       ss_hot, and ``main`` read 0.454 dB there with it (third trial).
     - ``main`` at ss_hot
   * - 30
     - 20 mV of supply ripple at 1 MHz moves the attenuation by 0.72 dB
       peak to peak at Vc = 0.1 V (tt) and 1.03 dB at ss_cold. The bridge
       gate follows vdd with a gain of 6.8 at 1 MHz, because the linearity
       loop's supply rejection falls with frequency.
     - serious for users, no row
     - None in this cut. The datasheet asks for a quiet supply from about
       100 kHz to a few MHz. The supply note records the cause.
     - ``ds_ripple``, ``ds_ripple_check``, ``ds_psrr`` (``make datasheet``)
   * - 31
     - At 0 dBm input the attenuation at Vc = 1.0 V is 1.2 dB (tt) to
       1.5 dB (ss_cold) lower than small-signal, 13.4 dB at tt, under the
       14 dB of the small-signal row.
     - minor
     - None. The rows are small-signal, and IIP3 at Vc = 1.0 V is +6.6 to
       +7.8 dBm, so this is the expected compression. The datasheet gives
       attenuation against level.
     - ``ds_level`` (``make datasheet``)
   * - 32
     - After a control step from 0.1 to 1.0 V the attenuation first dips
       to 2.2 dB, about 1 dB hotter than before the step, for about 60 ns
       (tt).
     - minor
     - None yet. It settles within the 0.2 dB row. The datasheet shows the
       step response.
     - ``step_up`` waveform, datasheet plot
   * - 33
     - A model with R2 = MATCH · R_ARM² / R1 and one match factor missed
       the transistors by 0.22 dB at Vc = 0.1 V, because R1 · R2 over
       R_ARM² moves from 1.14 to 0.97 over the control range.
     - minor
     - Fitted series terms in R1 and R2. Their physical cause is not
       pinned down. The model note records it.
     - ``model`` at every corner

Review of the landed design
---------------------------

The landed design was read again as built, with a resistance extraction of
the core (``make layout-rc``) and transient runs with the -15 dBm tone of
the two-tone rows at the hot corners. Each finding is listed under the
project's own number. Those marked as planned are not changed in this round
and are left for the work on the RF hold, supply rejection and the 30 dB
cascade.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 34
     - The wiring that carries I_rep to and from the linearity replica
       (the rep bus and the source return, each through one via3 cut and a
       long metal-4 riser) adds about 13 ohm that the capacitance-only
       extraction does not see. The resistance extraction of a9e4d70 at tt
       read the replica 22.8 ohm above the capacitance-only netlist against
       4.85 ohm for the bridge, so OTA_lin set R1 about 6.5 ohm low (the
       replica over N read 40.7 % above R1 at Vc = 0.1 V).
     - serious
     - Kelvin sense: OTA_lin reads the replica's drain strap on rep_s, the
       Vc divider returns to its source strap on rep_g, and I_rep's force
       wiring is wide with via arrays. The replica now reads 9.78 ohm above
       the capacitance-only netlist at tt (twice the bridge's 4.85 ohm, as
       a half-size copy must).
     - own rows ``core_rc_lin`` and ``core_rc_mat`` in
       ``signoff/sesvat_core.toml`` (``core_rc``, every corner)
   * - 35
     - Sensing at the replica's bare terminals would leave the bridge's own
       series path (contacts, stripes and straps, about 5 ohm in Magic's
       extraction) outside the copy, 3.81 dB at Vc = 0.1 V at tt.
     - serious
     - The sense taps sit where the replica's series path stops copying the
       bridge's, so its contacts, stripes and straps are inside the sensed
       path at the bridge's geometry per finger. The linearity replica over
       N reads within 0.26 to 0.33 % of R1 at the five corners. That the
       bridge's own buses stay under 0.2 ohm is not shown: the extraction
       does not separate them from the stripes and contacts, and a hand
       estimate puts them at 0.2 to 0.35 ohm. They are inside the
       ``core_rc`` figure, which compares the whole bridge with its copy.
     - ``core_rc`` at Vc = 0.1, 0.55 and 1.0 V, every corner
   * - 36
     - With the -15 dBm tone, Vc = 0.1 V settled at 3.51 dB at ss_hot and
       ff_hot in ``step_down`` of a9e4d70, over the 3.5 dB row before any
       mismatch, and the sigma there was 0.44 to 0.45 dB.
     - serious
     - OTA_lin's pair and load were made larger (336/1.75 and 20/3.75 um)
       with 0.97 pF of Miller capacitance, and its systematic error at
       Vc = 0.1 V was moved from +31 to +177 uV to -60 to -124 uV (M6 at
       10.5 um). The level dependence was traced to the shunt alone (127 to
       103 ohm between -35 and -15 dBm at ss_hot, the bridge unmoved); it
       is not reduced here, because it needs more shunt overdrive at the
       low end. No offset was added on d_ref. In the clean-clone run of
       c86271c the tone rows read 3.296 dB at worst (ss_cold) against
       3.3 dB at Vc = 0.1 V and 14.22 dB (ss_hot) at 1.0 V. The sigma at
       Vc = 0.1 V reads 0.40 to 0.41 dB on the fixed draw (0.48 to 0.49 dB
       on two other draws at tt and ss_cold), short of the 0.3 dB aim,
       because every larger pair or load cost 8 to 15 degrees of
       linearity-loop margin.
     - own rows ``att_min_tone_up``, ``att_min_tone_down`` (at most
       3.3 dB), ``att_max_tone_up``, ``att_max_tone_down`` (at least
       14.1 dB), every corner; stretch row ``mismatch_vc010`` (0.3 dB aim,
       printed)
   * - 37
     - Every testbench's reference current flows into ibias from t = 0,
       before vdd rises, so nb and the cascode gates are set up before the
       supply. The power-up figures of ``main`` and ``enable`` rest on it.
     - serious
     - Planned for the next work: the fixture's reference is zero until
       vdd passes 1.2 V and reaches its value 1 us later, and ``main`` and
       ``enable`` run under it. Not changed in this round.
     - ``main`` and ``enable`` under the new fixture (not yet built)
   * - 38
     - A gate feed that closes onto a gate held at the opposite rail dumps
       the gate's charge on a tap whose only DC path is the centring chain
       (segment B's 77 fF moves g_br by about 0.5 V for 35 ns), and
       OTA_lin slews g_lin through replica B.
     - serious
     - Planned for the next work with the RF hold: buffers copy tap_a,
       g_br and g_sh onto the feeds before the transmission gates close.
       Not changed in this round.
     - ``enable`` at every corner (not yet built)
   * - 39
     - 20 mV peak to peak of 1 MHz supply ripple moves the attenuation
       0.72 dB peak to peak at Vc = 0.1 V (tt) and 1.03 dB at ss_cold.
       Same as case 30.
     - serious
     - Planned for the next work: the entry point is found by AC runs
       from vdd and removed, with an own row read from AC runs. Not
       changed in this round.
     - own ``ripple`` row (not yet built); today ``ds_ripple`` and
       ``ds_psrr`` (``make datasheet``)
   * - 40
     - Everything the revised plan adds would take CI from 45 minutes back
       over the 30 minute aim.
     - serious
     - The control steps and ``enable`` end as soon as their readings
       allow, the two-tone runs use a 10 ps step, and the drawn core and
       the crossings run beside the whole circuit. Every changed figure
       stays within 0.02 dB of attenuation and 0.2 dB of IIP3 of the
       whole run of a9e4d70. The 20 minute aim is not met: ``main`` and the
       control steps read absolute attenuation with the -15 dBm tone, and
       a step coarser than 20 ps moves it by up to 0.17 dB (the CI time
       note). The clean-clone run of ``.ci/run`` on c86271c took 32 minutes
       55 seconds on 8 cores. A decision on a coarser step, with a new
       baseline, is needed before the next work adds more.
     - wall time of a clean-clone run of ``.ci/run``
   * - 41
     - Below about 0.95 V of supply no MOS hold acts, so at power-up the
       path is the two arms in series (6 dB), 8.8 dB hotter than final at
       Vc = 1.0 V.
     - minor
     - Planned for the next work: the excess is read from the supply at
       90 %, and the datasheet states the power-up order (RF drive off
       until the supply is valid).
     - ``enable`` (not yet changed)
   * - 42
     - The second section's through state loses 0.9 to 1.15 dB at ss
       (a 12 to 16 ohm bridge across about 115 ohm of arms), not 0.5 dB.
     - minor
     - Planned for the cascade: the through loss is quoted from the
       section's own testbench, with a dual-low row at Vc = 0.1 V.
     - the cascade's configuration (not yet built)
   * - 43
     - Muted, the reference current still flows into ibias (about 18 uW
       from a 1.8 V reference source), and the enabled power figure leaves
       out the ibias and vc pin currents (about 0.972 mW at tt with them).
     - minor
     - Planned for the next work: the datasheet states the pin currents
       in both states and what the power figure counts.
     - datasheet (not yet changed)
   * - 44
     - Every testbench ties vss to the ports' ground, but the shunt's RF
       current returns through vss. About 1 nH of common ground inductance
       costs 0.42 dB at Vc = 1.0 V and 1 GHz.
     - minor
     - Planned for the next work: a datasheet run with 0.1 and 0.5 nH
       between vss and the ports' ground, and the tolerated impedance
       stated.
     - datasheet (not yet built)
   * - 45
     - Neither Magic nor the kit's model gives the res_generic_po bodies any
       capacitance to substrate, about 44 fF a unit, so S11 at 3 GHz read
       optimistic.
     - minor
     - 44.2 fF a unit (41.4 fF of area and 2.7 fF of sidewall, from the
       kit's typical poly values), half at each end of every unit in the
       extracted netlist. The values are nominal and do not follow the cap
       corners, because the kit's poly capacitor does not pass the match
       with the schematic. S11 to 3 GHz at ss_hot moves from -16.84 to
       -15.65 dB and loop_mat's margin at ff_cold from 65.6 to 64.4 degrees.
       The schematic draws the capacitors but does not netlist them, so a
       run with ``--schematic`` leaves them out.
     - ``sparam`` (``s11_3g``), ``loop_mat``, every corner
   * - 46
     - The README said that the model is compared at points the fit never
       sees, but the fit uses the same control settings at other
       frequencies.
     - minor
     - The README says that 1 GHz is a frequency the fit never sees.
     - README
   * - 47
     - Right after a 0.1 to 1.0 V control step the output reads 1.93 dB
       at ff_cold and 2.22 dB at tt for about 60 ns, 1.2 to 1.5 dB hotter
       than the 3.4 dB it started from. Same as case 32.
     - serious
     - Planned for the next work: the node that kicks the bridge or shunt
       the wrong way at a step is traced and its kick removed, with an own
       row on the worst excess over the hotter settled state.
     - ``step_up`` and ``step_down`` (row not yet built)

Found in this round's runs and its review
-----------------------------------------

The first three cases come from the runs of this round. The other three
come from a review of the as-built change (the Kelvin sense with its two
separators, the body capacitance and the larger OTA_lin) against the
specification and the revised plan, by reading and hand arithmetic only.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 48
     - The two-tone runs open their 200 ns window before the third-order
       products have settled. In the whole run of a9e4d70 at tt and ss_hot,
       IIP3 read over 100 to 200 ns and over 200 to 300 ns differs by 0.5
       to 3.7 dB.
     - serious for the figure
     - None in this round. The rows are met by 6 dB or more at every
       corner. A longer lead-in costs CI time that the next work must
       find first.
     - ``iip3_min``, ``iip3_mid``, ``iip3_max``
   * - 49
     - The level dependence at Vc = 0.1 V depends on how the extracted
       fingers are written. With each device's parallel fingers merged
       into one instance with nf and summed junctions, ``step_up`` at tt
       read 3.22 dB before its step against 3.43 dB with one instance a
       finger, while ``sparam`` moved by under 0.005 dB and S11 by 0.4 dB.
     - minor
     - None. The merge was tried to halve CI time and was not kept, since
       the signed-off netlist must be the extraction as drawn. The
       difference is a question for the kit's model at the shunt's small
       overdrive, and the tone rows at 0.1 V are judged on the per-finger
       netlist.
     - ``step_up``, ``step_down``
   * - 50
     - After OTA_lin grew, ``step_down`` at ss_cold reads 0.113 dB 1 us
       after the step (0.060 dB before), because the loop's crossover at
       Vc = 0.1 V fell by 25 to 35 %. On a sample whose OTA_lin offset is
       2 to 2.5 sigma negative the replica drop at 0.1 V is about 0.6 of
       nominal, and the review estimates 0.19 to 0.22 dB at 1 us against
       the 0.2 dB row, which judges the nominal circuit only.
     - minor
     - None yet. More scheduled OTA_lin tail at the low end, within the
       power row, would restore the crossover. The datasheet must state
       the settling spread until then.
     - ``step_down`` (nominal); a run on the low-drop samples is not made
   * - 51
     - The larger input pair makes a bigger share of the tail-schedule step
       land on d_ref (0.36 to 0.51 of it, against 0.33 to 0.44), and
       d_ref recovers only through the divider, so the kick behind case 47
       lasts 20 to 30 % longer.
     - minor
     - Planned with case 47: more capacitance on d_ref (6 to 8 pF) or a
       slower path for the scheduled current.
     - ``step_up`` (the step-excess row of case 47, not yet built)
   * - 52
     - At Vc = 0.1 V with the -15 dBm tone, a sigma of 0.4 to 0.5 dB on
       means of 3.26 to 3.30 dB leaves roughly a third of parts over
       3.5 dB at the operating level. A fixed offset on d_ref would not
       help, because the 14.1 dB row at 1.0 V has little more room.
     - serious for yield, no row
     - None in this round. The shunt's level dependence (case 36) must be
       reduced first, then the low end recentred.
     - ``mismatch`` (stretch row ``mismatch_vc010``, printed)
   * - 53
     - The review found that no run of the merged change stood behind the
       0.03 dB of room that the tone rows at Vc = 0.1 V showed on the OTA
       change alone, while R_sg puts d_ref 0.2 to 0.4 % high. The
       clean-clone run of c86271c reads 3.296 dB at ss_cold against the
       3.3 dB row.
     - serious
     - None in this round beyond the run itself. The room comes back when
       the shunt's level dependence (case 36) is reduced. Shortening the
       divider's bottom unit to absorb R_sg would gain about 0.01 dB.
     - own rows ``att_min_tone_up`` and ``att_min_tone_down``, every
       corner

Review of the sensing and low-end work
--------------------------------------

The landed sensing work was run again on a clean clone, with the whole
circuit at fixed steps of 2 to 50 ps, both integration methods and step
control, and its benches and notes were read. Cases 54 to 56 rest on those
runs. Cases 57 to 60 are minor findings of the same review, and cases 61 to
65 are faults that one further reader found in the first plan for the
converged readings, by reading only. Case 66 comes from this round's own
record runs. Each is listed under the project's own number.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 54
     - The tone readings at the operating level are not converged. At tt
       and -15 dBm a fixed 20 ps step reads 13.717 dB at Vc = 0.91 V and
       3.263 dB at 0.1 V, against 13.89 and 3.03 dB converged, and the
       tone rows at 0.1 V (3.296 dB at ss_cold against 3.3 dB) had less
       room than their own error.
     - serious
     - The cause is the solver's tolerance at the RF gates, not the step.
       Each gate hangs on about 100 kohm of res_high_po, and at the
       default reltol the Newton error left on its RF displacement current
       has one sign over the cycle, so the feed integrates it into a false
       DC drop (7.3 mV on bridge B at tt). The tone transients now run at
       reltol 1e-5 under truncation-error control with a 2 ns maximum
       step, and the figure code resamples the solver's uneven points onto
       an even grid before its least-squares fit. The uncertainty of each
       reading (change at a tenth of every tolerance) is at most 0.0085 dB
       and shrinks at a hundredth.
     - transient convergence note (``make converge``); README uncertainty
       column (``make records``)
   * - 55
     - CI time depends on the machine (33 to 57 minutes on 8 cores) and
       three quarters of it is the tone transients at a fixed step with the
       tone on throughout.
     - serious
     - The tone is on only before and over each reading, with a lead of
       0.4 us, and the quiet stretches run at long steps. ``main`` takes a
       fifth of its former CPU time. The four transients together take
       0.76 of their former CPU time at tt, because the tighter
       tolerance costs more per microsecond of tone and ``enable`` reads
       over nearly its whole length (case 61).
     - CPU time record in the tone gating note; CI wall time in the CI time
       note
   * - 56
     - Merging each device's fingers moved ``step_up`` at Vc = 0.1 V by
       0.2 dB and S11 by 0.4 dB, while the run time halved.
     - minor
     - At converged settings the old merge moves ``step_up`` at 0.1 V by
       only 0.003 dB at tt, so the 0.2 dB was mostly the 20 ps step's error.
       What remained is case 65. The corrected merge agrees within
       0.002 dB on ``sparam``, ``main`` and ``step_up`` at the five corners
       and runs the transients in under half the time. Sign-off still
       simulates one instance a finger, because the configuration takes
       one netlist of the core for every testbench and ``mismatch`` must
       keep its own draw for each finger.
     - merged fingers note (``make layout-merged``)
   * - 57
     - The level dependence at Vc = 0.1 V (0.25 dB) had to be measured
       again at converged settings before the shunt was changed.
     - minor
     - At converged settings it is 0.01 to 0.04 dB (3.028 dB at -15 dBm
       against 2.995 dB at -35 dBm at tt), so the shunt keeps its
       overdrive. The tone rows at 0.1 V read 3.02 to 3.10 dB at the five
       corners against the 3.3 dB row.
     - own rows ``att_min_tone_up`` and ``att_min_tone_down``
   * - 58
     - ``make deps`` installs with pip into the first python3 on PATH, and
       a Debian system Python refuses that (PEP 668), so the README's two
       commands fail on such a machine.
     - minor
     - A virtual environment under ``build/``, made by ``make deps`` and
       used by every Python call of the Makefile and, through PATH, by the
       figure scripts that signoff starts.
     - ``.ci/run`` (installs python3-venv); a fresh clone with the system
       Python first on PATH
   * - 59
     - ``characterise`` started the core and crossing configurations beside
       the whole circuit, each with workers on every core, so the load
       stood at 16 on 8 cores.
     - minor
     - The side configurations get an eighth of the cores (at least one)
       and the whole circuit the rest.
     - CI time note
   * - 60
     - The mismatch row at Vc = 0.55 V reads 0.475 dB at ss_cold on the
       fixed draw against 0.5 dB, and 6 or 7 of 30 samples exceed 3.5 dB
       small-signal at 0.1 V, both from OTA_lin's offset over a small
       replica drop.
     - serious for yield
     - Planned after the 30 dB cascade, and not changed here: a linearity
       loop whose crossover at the high end is scheduled down, so that an
       input pair near 1000 um2 a side fits.
     - ``mismatch`` (locked row and stretch row ``mismatch_vc010``)
   * - 61
     - With a 0.4 us lead the tone stays on for most of ``step_up``,
       ``step_down`` and ``enable``, and tight step control adds Newton
       iterations, so the four transients could not reach a third less
       CPU time from gating alone.
     - serious
     - Each bench's cost was estimated before it was changed and measured
       after (tone gating note). The leads were kept at 0.4 us. The four
       transients reach 0.76 of the landed CPU time, not the two
       thirds aimed at. ``enable`` alone takes more than before, because
       the landed bench ran at 50 ps with the default tolerance.
     - CPU time record in the tone gating note
   * - 62
     - The change of a reading at half the step hides its error: from 20 to
       10 ps it moves 0.03 dB while it sits 0.17 to 0.22 dB off.
     - serious
     - A figure's uncertainty is its change against a run at a tenth of
       every solver tolerance, and a run at a hundredth shows the change
       shrinking (0.0031 then 0.0002 dB at 0.91 V, 0.0074 then 0.0002 dB
       at 0.1 V and -35 dBm, tt).
     - transient convergence note; ``make records``
   * - 63
     - The convergence deck read steady values only, while the step rows
       read 60 to 100 ns after the tone starts, bind at ss_cold and 1.0 V,
       and settling, enable and IIP3 are not steady readings.
     - minor
     - The convergence deck reads at 0.1, 0.91 and 1.0 V, at -15 and
       -35 dBm, at tt, ss_cold and ss_hot, steady and 60 to 100 ns after
       the tone starts. The control steps, ``enable`` and ``main`` were
       rerun at a tenth of the tolerance at tt and their binding corner,
       and the three two-tone benches at tt and ss_hot.
     - transient convergence note; tone gating note
   * - 64
     - The gating was to be checked once and then trusted, while the next
       work changes the slow nodes that set the lead.
     - minor
     - Every gated reading is read again 0.1 us earlier in the same gate,
       and the figure code fails if the two differ by more than 0.01 dB or
       if the tone is not fully on in both windows. The benches print the
       largest difference as ``still_db``.
     - ``main``, ``step_up``, ``step_down`` and ``enable`` at every corner
       in CI
   * - 65
     - The merged netlist moved S11, an AC figure, so the merge changes
       junctions or wiring and not only the step.
     - minor
     - Two causes. The RF fingers sit at Vds = 0, where the kit model's
       40/60 charge split follows each instance's terminal order, so one
       instance a device forces one orientation (S11 moves by up to
       0.27 dB). And ``nf`` with the summed width changes the kit's
       width-dependent threshold shift at ss and ff (20.8 against 25.5 mV),
       so the replicas stop copying the RF devices (up to 0.13 dB). The
       corrected merge keeps each orientation as its own instance with
       ``m`` and the finger width.
     - merged fingers note
   * - 66
     - At a tenth of the solver tolerance the excess at en rising at tt
       reads 2.08 dB against 7.36 dB at the chosen setting, while every
       other transient figure moves by under 0.004 dB. The loops start up
       along different paths between 0.9 and 1.7 us after en rises.
     - minor while the enable row is missed, serious once it is met
     - None in this round. The row's figure is the power-up excess, which
       is converged. The RF hold replaces the start-up sequence, and its
       enable runs must then be read at a tenth and a hundredth of the
       tolerance before the row is judged.
     - ``enable`` at a tenth of the tolerance in ``make records``; tone
       gating note
   * - 67
     - Datasheet: about 0.1 us of hot output, enable timed from a reference
       present before the supply, and the earlier circuit's ripple figures.
     - serious
     - Hot times from the enable runs at the five corners, waits counted
       from the reference, ripple figures withdrawn.
     - ``enable`` at the five corners
