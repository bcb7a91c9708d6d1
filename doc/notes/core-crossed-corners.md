# Core: bridge and shunt width at the crossed corners

The first cut met every row at the five locked corners, where transistors
and poly move together. Where they part ways, two crossings failed on the
short testbenches:

- ss, 1.7 V, 85 C with low poly: R1 at Vc = 0.1 V is lowest there (it
  follows the sheet), while the slow, hot bridge conducts least. The
  ideal-loop bridge gate needed 1.64 V, 61 mV under the supply, and OTA_mat
  ran into its rail driving the shunt to its low R2 target at one control
  setting.
- ff, 1.9 V, -40 C with high poly: R1 at Vc = 1.0 V is highest there, and
  the fast, cold segment A sat so close to threshold that the replica drop
  reached 0.345 of its overdrive.

Two equal 26 um segments cannot serve both ends. We made segment A
narrower and segment B wider (8 and 16 fingers of 2.75 um, 22 and 44 um),
which gives the bridge more conductance at Vc = 0.1 V and segment A more
overdrive at Vc = 1.0 V, and the shunt 48 fingers of 2.75 um (132 um). The
replicas keep their ratios (N = 2, K = 8) in whole fingers. The 2.75 um
finger puts every device in one model bin.

After the change the crossings read a headroom of 0.31 V and a drop ratio
of 0.307 at the two corners, with OTA_mat regulating everywhere. The
records are in the crossed-corner document.
