* 1 GHz tone, -15 dBm available from 50 ohm, on where v(tone_on) is 1
btone src 0 v = 0.11247 * v(tone_on) * sin(6.283185307179586e9 * time)
