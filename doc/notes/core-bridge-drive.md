# Core: bridge gate drive and device series resistance

The first cut used the planned 36 um bridge (8 fingers of 4.5 um) with the
symbol template's nrd = nrs = 0.29/W. At tt and Vc = 0.1 V the linearity loop
needed 2.2 V on the bridge gate. Two things added up:

- nfet_01v8 puts rsh·nrd in series at each end, and the model's sheet value is
  about 460 ohm/sq, so 0.29/W costs 7.5 ohm of the 22.5 ohm at 36 um.
- The extrapolated threshold of this bin is 0.66 to 0.77 V over the corners,
  which leaves less than 0.8 V of overdrive below the 1.5 V the OTA output
  can reach at 1.7 V.

We now write nrd = nrs = 0.14/W, the model's own default, which is also what
the extracted netlist will get because the extractor writes no nrd. The
replicas use the same 0.14/W, so the ratio between RF devices and slices is
unchanged. The bridge is 8 fingers of 6.5 um (52 um) and the shunt 16 (104 um).

Note that ff_hot, not ss_hot, is the hardest corner for gate drive. Low poly
asks for only 20.6 ohm there, and hot mobility gains little from the fast
process at high gate voltage. The `devices` bench reads 1.44 V on the bridge
gate at ff_hot (1.9 V supply) and 1.29 V at ss_hot (1.7 V supply).

The bridge was later split into two segments of 8 fingers of 3.25 um and the
shunt redrawn as 32 fingers of 3.25 um, for the replica drop ratio (see that
note). The total widths are unchanged.
