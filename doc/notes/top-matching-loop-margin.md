# Top level: matching loop margin at Vc = 0.1 V

With the real loads in place, `loop_mat` gave 53 degrees at Vc = 0.1 V at
tt and 52 degrees at ff_cold, with the loop crossing over at 12 and 21 MHz.
At low Vc the shunt slice conducts least, so the loop factor is larger than
the 0.04 the amplifier was sized for.

OTA_mat's compensation capacitor went from 0.40 to 0.75 pF. The margin is
now 76 degrees at tt and 65 degrees at ff_cold at Vc = 0.1 V. The crossover
at Vc = 1.0 V falls in proportion, which `step_up` covers.
