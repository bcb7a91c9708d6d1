# Top level: start-up time of the I_m mirrors

In the first `main` run at tt the attenuation at Vc = 0.19 V was still
moving 3 us after the supply ramp, and the error read 0.85 dB. The matching
replica's currents rose over about 5 us because the I_m mirror gate held
about 40 pF (94 PMOS fingers of 7.5/6 um) and was charged by a 5.6 uA
diode branch.

The PMOS mirror fingers went to 5/4 um at the same W/L and the I_m diode
branch to 11.1 uA (eight fingers). The whole circuit now settles within
about 2.2 us of the supply reaching its value, and `main` reads 0.21 dB at
tt. The I_m pair mismatch grows by about 1.5 times, to roughly 0.33 %.
