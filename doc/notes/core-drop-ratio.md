# Core: linearity replica drop ratio at Vc = 1.0 V

The specification wants the replica drop (25 mV at Vc = 1.0 V) below a third
of the bridge overdrive at every corner. With one 52 um bridge it was not
met: the `devices` testbench read 0.58 at tt and 0.41 (ff_hot) to 0.92
(ff_cold) over the corners. The width is set by gate drive at Vc = 0.1 V,
and at Vc = 1.0 V the same device then runs only 25 to 60 mV above its
extrapolated threshold. No single width can serve both ends, because the
channel must conduct about eleven times more at 0.1 V than at 1.0 V within
0.8 V of overdrive.

The bridge is now two parallel segments of 8 fingers of 3.25 um each.
Segment A takes its gate from a tap on the centring chain just below g_lin.
Segment B's gate sits a further I_off times 120 kohm (R_shift) lower, which
grows with Vc, so B conducts at low attenuation and is nearly off at
Vc = 1.0 V, where A alone sets R1 with more overdrive. The linearity replica
is half of each segment and the matching replica's bridge slice one finger of
each, each gated from the same tap as the segment it copies. The shunt went
to 32 fingers of 3.25 um so that every device sits in one model bin.

`devices` now reads 0.24 at tt, 0.30 at ss_cold, 0.23 at ss_hot, 0.26 at
ff_cold and 0.21 at ff_hot (schematic, `signoff sim` runs of this design).
The linearity loop's factor at Vc = 1.0 V falls with the ratio, and
`loop_lin` at ff_cold rose from 59 to 69 degrees. R_shift puts 130 kohm
between g_lin and the gate of the B half of the replica, a pole near 50 MHz
that `loop_lin` covers at Vc = 0.55 V, where both segments conduct.
