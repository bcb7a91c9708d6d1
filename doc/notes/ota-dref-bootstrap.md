# OTA_lin: d_ref needs a capacitor

The first loop-gain runs of sesvat_ota_lin fed inn (d_ref) through 10 kohm and nothing else, with the input pair's body on its tail node. The pair has about 1.4 pF from each gate to its source, so above a few MHz the inn gate followed the tail node, which itself follows inp at half amplitude. The differential drive of the pair collapsed, and the phase margin at a loop factor of 0.45 fell to 7 degrees.

Tying the pair's body to vdd takes most of this away, but not all of it. With only a 10 fF wire load on d_ref the margin at a loop factor of 0.45, ib 10 uA, ff, -40 C is still 43 degrees. It is 56 degrees with 1 pF from d_ref to vss and 58 degrees with 2 pF. sesvat_ctrl therefore carries a 2 pF MIM (C_dref) from d_ref to vss. The OTA testbenches use 5 pF, which settles d_ref in 50 ns behind the 10 kohm divider.
