# OTA_lin: nulling resistor and high-frequency loop gain

A larger nulling resistor gives phase lead at the crossover, but above the Miller zero the open-loop gain flattens at about gm1·Rz. At a loop factor of 0.45 with ib at 20 uA and Rz near 9 kohm this plateau stayed above 1, and the loop crossed over a second time near 370 MHz with negative phase margin.

Rz is now about 4.5 kohm (res_high_po, 0.35 um by 3.5 um), under 1/(0.45·gm1) at ff, -40 C. The gain margin is at least 9 dB for every loop factor up to 0.45 at ib 10 uA and at least 10 dB up to 0.2 at ib 20 uA. OTA_mat sees loop factors of at most 0.04, so its Rz can be about 15 kohm, which buys about 8 degrees there.
