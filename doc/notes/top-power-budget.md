# Top level: supply power at Vc = 0.1 V

Two fixes for settling raised the supply power at tt, Vc = 0.1 V, from
0.88 mW to 1.07 mW, over the 1.0 mW row. OTA_lin's bias had gone to
30 uA at Vc = 0.1 V for `step_down`, and OTA_mat's to a fixed 15 uA for
`step_up` at ss_hot. A run with 0 V sources in series with every block's
supply and bias pin gave the split: bias cell 210 uA (181 uA of it into the
replicas), OTA_lin 219 uA, OTA_mat 158 uA, V-to-I 9 uA.

Each amplifier needs its speed at the other end of the control range, so
OTA_mat's bias is now scheduled opposite to OTA_lin's. The bias cell sinks a
fixed 20 uA from OTA_mat and gives back three times the schedule node z
through a PMOS mirror (MPZ, MPZO), so OTA_mat runs about 9 uA at
Vc = 0.1 V and 19 uA at 1.0 V. The V-to-I amplifier's bias went to
1.25 uA and the I_rep diode branch back to 5.6 uA. The `power` testbench at tt
now reads 0.99 mW at Vc = 0.1 V and 0.91 mW at 1.0 V (`signoff sim`, schematic). The margin to the row is about
1 %, so any new current at the low end must be paid for elsewhere.

OTA_mat's rising part was later built from the schedule pair's other branch
instead of by subtraction (see the note on the OTA_mat schedule), and the
`power` testbench at tt then read 0.954 mW at Vc = 0.1 V.
