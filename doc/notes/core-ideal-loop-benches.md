# Core: ideal loop amplifiers in testbenches

Two hazards were met while testing the core with ideal amplifiers.

- An unbounded E source in the matching loop converged at Vc = 0.43 V to
  g_mat = 15.5 V. The shunt slice conductance falls again at very high gate
  voltage, so that point is a false solution. The amplifiers are now behavioural
  sources whose output is limited to 0 to 2.5 V, and the operating points carry
  nodesets.
- In transient, ideal loops with no bandwidth limit oscillated within 2 ns,
  through the gate capacitance of the slices into mrep and rep. The two-tone
  testbench slows both amplifier outputs with 1 kohm and 1 uF, since they only
  have to hold the operating point.

Neither applies to the real OTAs, which have finite bandwidth and swing.
