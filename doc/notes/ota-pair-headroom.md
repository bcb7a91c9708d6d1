# OTA: input pair headroom and gain at 1.5 V output

With the input pair's body tied to the tail node, the pair source sat only 0.9 V above the inputs at ss, 85 C. The mirror needs about 0.72 V there, so the pair had 0.19 V of drain-source voltage and the gain at a 1.5 V output and 1.7 V supply was 63 dB.

The pair body now goes to vdd. The body effect raises the source by about 0.15 V and the pair stays saturated at every corner. The PMOS copies (MB, M5, M7) were widened so that M7 has a low saturation voltage at 0.2 V below the supply. The input error moves by 60 uV between a 0.5 V and a 1.45 V output at ss, 85 C. At exactly 1.5 V and 1.7 V the gain of OTA_lin is still 75 dB, because M7 enters triode there.
