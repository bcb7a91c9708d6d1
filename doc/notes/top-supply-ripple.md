# Top level: attenuation under supply ripple

A transient at tt with 20 mV peak to peak of 1 MHz ripple on vdd and a
-15 dBm tone at 1 GHz (`ds_ripple` in `doc/datasheet.toml`, extracted core)
moved the attenuation by 0.72 dB peak to peak at Vc = 0.1 V, 0.44 dB at
0.55 V and 0.20 dB at 1.0 V. At DC the same 20 mV moves it by less than
0.002 dB at every corner (`ds_supply`), so we had first taken the
quasi-static figure for 100 kHz as well. That was wrong.

The cause is the linearity loop's rejection of the supply, which falls as
1/f. An AC run from vdd (`ds_psrr`, tt) gives the bridge gate g_lin rising
at 20 dB per decade from -39 dB at 1 kHz, through +0.4 dB at 100 kHz, to a
peak of +17 dB between 1 and 3 MHz at Vc = 0.1 V. At 0.55 and 1.0 V the same
path is 28 to 35 dB lower at 100 kHz, and the shunt gate g_sh follows vdd at
about -15 to -20 dB there.

At Vc = 0.1 V the replica drop is only 2.5 mV, so a change of 1 % in R1
shows as 25 uV at OTA_lin's input, and the node rep moves by just -45 dB
at 100 kHz. The loop corrects such an error with a gain that falls as 1/f,
so from about 100 kHz up it leaves the bridge gate to follow the supply. At
1 MHz the 10 mV amplitude of the ripple becomes 68 mV on g_lin.

Ripple at 100 kHz needs ten periods of 1 MHz in time, so it was run with a
100 MHz tone (`ds_ripple_slow`). `ds_ripple_check` repeats the 1 MHz case
with that tone and agrees with the 1 GHz tone within 0.012 dB at tt. At
100 kHz the attenuation moves by 0.12, 0.05 and 0.03 dB peak to peak at
Vc = 0.1, 0.55 and 1.0 V (tt), and by 0.14 dB at 0.1 V at ss_cold, the worst
corner at 1 MHz (1.03 dB).

No fix yet. OTA_lin's rejection of its own supply, or a filtered supply for
OTA_lin and the bias cell, would be the places to start. Until then the
datasheet asks for a quiet supply. The figures above are the circuit's
before OTA_lin grew and the replica was Kelvin-sensed; the present circuit
moves more, is not recorded, and the datasheet withdrew them.
