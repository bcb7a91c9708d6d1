# Model: shunt resistance law

The first model set the shunt from the matching loop's condition alone, R2 =
MATCH · R_ARM² / R1, with one fitted match factor. At tt it missed the
transistors (extracted core, schematic loops) by 0.22 dB at Vc = 0.1 V (3.37
dB against 3.15 dB) and by -0.12 dB near 0.55 V. Read at 10 MHz, the product
R1 · R2 / R_ARM² is not constant. It falls from 1.14 at Vc = 0.1 V to 0.965
near 0.6 V and rises to 0.99 at 1.0 V. With the measured R1 and R2 put in at
each setting, the same three capacitances fit the transistors within 0.02 dB
at 1 GHz, so the law was at fault and the parasitics were not.

We have not pinned down why the RF devices depart from the product that the
replica holds. The departure is largest where R1 is smallest, which is what
a series resistance outside the loop's product would do, so the model now
takes a fitted series part out of R1 before the product and adds one to R2
after it. These terms are fitted, not derived from the layout:

    R2 = MATCH · R_ARM² / (R1 - R1_SERIES) + R2_SERIES

The fit searches R1_SERIES on a grid and solves MATCH and R2_SERIES by least
squares on the relative error of R2. At tt it gives R1_SERIES = 5.0 ohm and
R2_SERIES = 0.48 ohm, and the `model` bench reads 0.089 dB, now worst at Vc
= 1.0 V (a `signoff sim` run of the bench at tt).
