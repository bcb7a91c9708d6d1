# Phase margin of the V-to-I loop

With M_vti at 2/1 um in moderate inversion and no compensation of its own, the V-to-I loop around sesvat_ota_lin (ib = 5 uA) showed about 70, 35 and 25 degrees of phase margin at Vc = 0.1, 0.55 and 1.0 V at tt, with the loop broken at the amplifier output. The cause is a pole at vx: R_x (20 k) in parallel with 1/gm of M_vti drives the OTA's inverting input, whose 432 um wide input device puts about 2.4 pF there. That pole sits near 5 MHz, below the loop crossover at high Vc, where the source follower passes 40% of the gate swing to vx.

Two changes fixed it:

- M_vti went to 0.42/4 um, so it runs in strong inversion and gm·R_x at 1.25 uA falls from about 0.7 to 0.2, which lowers the loop gain at Vc = 1 V.
- A 0.2 pF MIM capacitor (C_ff) from g_vti to vx carries the gate swing past the pole.

The margin is now 74 to 117 degrees at every corner and control level, with the crossover between 0.7 and 5.5 MHz and no overshoot on a 10 mV control step. The capacitor is matched to the present input device of the OTA. If that device changes much, C_ff must be checked again by a loop-gain run broken at the amplifier output.
