// Real-number model of the sesvat bridged-T attenuator: S21 and S11 against control voltage and frequency.

module sesvat_model #(
  // RANGE
  parameter real VC_MIN = 0.0,
  parameter real VC_MAX = 1.2,
  parameter real F_MIN = 10.0e6,
  parameter real F_MAX = 3.0e9,

  // PORTS AND ARMS
  parameter real Z0 = 50.0,
  parameter real R_ARM = 50.0,           // one res_generic_po unit with its ends

  // LINEARITY LOOP
  parameter real DIV_RATIO = 1.0 / 40.0, // d_ref over Vc
  parameter real LOOP_OFFSET = 0.0,      // replica drop less d_ref (V)
  parameter real REP_FLOOR = 2.5e-3,     // least replica drop, bridge gate at the top of its swing (V)
  parameter real REP_CEILING = 25.0e-3,  // largest replica drop the loop holds (V)
  parameter real REP_RATIO = 2.0,        // bridge width over replica width
  parameter real I_REP = 1.0 / 18000.0,  // replica current (A)
  parameter real R1_OFFSET = 0.0,        // bridge resistance at zero replica drop (ohm)

  // MATCHING LOOP
  parameter real MATCH = 1.0,            // product of the channel resistances over R_ARM squared
  parameter real R1_SERIES = 0.0,        // bridge resistance outside that product (ohm)
  parameter real R2_SERIES = 0.0,        // shunt resistance outside that product (ohm)

  // PARASITICS
  parameter real C_PORT = 0.0,           // each port to ground (F)
  parameter real C_BRIDGE = 0.0,         // across the bridge (F)
  parameter real C_MID = 0.0             // arms' midpoint to ground (F)
) (
  input  real  vc,
  input  real  frequency,
  output real  r1,
  output real  r2,
  output real  att_db,
  output real  s11_db,
  output logic out_of_range
);

  localparam real PI = 3.141592653589793;

  // COMPLEX ARITHMETIC ON (re, im) PAIRS
  function automatic real div_re(input real a_re, a_im, b_re, b_im);
    return (a_re * b_re + a_im * b_im) / (b_re * b_re + b_im * b_im);
  endfunction

  function automatic real div_im(input real a_re, a_im, b_re, b_im);
    return (a_im * b_re - a_re * b_im) / (b_re * b_re + b_im * b_im);
  endfunction

  function automatic real db(input real a_re, a_im);
    return 10.0 * $log10(a_re * a_re + a_im * a_im);
  endfunction

  // LOOP LAWS
  // The linearity loop forces the replica's drop to d_ref at I_REP, and the
  // bridge is REP_RATIO replicas in parallel. Outside the loop's range the
  // drop stays at the limit it reached.
  function automatic real bridge_ohms(input real control);
    real drop;
    drop = DIV_RATIO * control + LOOP_OFFSET;
    if (drop < REP_FLOOR) drop = REP_FLOOR;
    if (drop > REP_CEILING) drop = REP_CEILING;
    return drop / (REP_RATIO * I_REP) + R1_OFFSET;
  endfunction

  // The RF devices depart from the product that the matching replica holds,
  // most at low attenuation. A fitted series part of each, left out of the
  // product, describes the departure.
  function automatic real shunt_ohms(input real bridge);
    return MATCH * R_ARM * R_ARM / (bridge - R1_SERIES) + R2_SERIES;
  endfunction

  // RANGE CHECK
  always @* begin
    out_of_range = vc < VC_MIN || vc > VC_MAX || frequency < F_MIN || frequency > F_MAX;
    if (out_of_range)
      $warning("sesvat_model: Vc = %g V, f = %g Hz is outside %g to %g V, %g to %g Hz",
               vc, frequency, VC_MIN, VC_MAX, F_MIN, F_MAX);
  end

  // TWO-PORT
  // The network is symmetric, so S11 and S21 come from its even mode (ports
  // in phase, no bridge current) and odd mode (midpoint and bridge centre at
  // ground). Admittances are normalised to Z0.
  always @* begin
    real w, g;
    real y2_re, y2_im, den_re, den_im;
    real ye_re, ye_im, yo_re, yo_im;
    real se_re, se_im, so_re, so_im;

    r1 = bridge_ohms(vc);
    r2 = shunt_ohms(r1);
    w = 2.0 * PI * frequency;
    g = Z0 / R_ARM;

    // even mode
    y2_re = Z0 / r2;
    y2_im = w * C_MID * Z0;
    den_re = 2.0 * g + y2_re;
    den_im = y2_im;
    ye_re = div_re(g * y2_re, g * y2_im, den_re, den_im);
    ye_im = div_im(g * y2_re, g * y2_im, den_re, den_im) + w * C_PORT * Z0;

    // odd mode
    yo_re = g + 2.0 * Z0 / r1;
    yo_im = w * (C_PORT + 2.0 * C_BRIDGE) * Z0;

    se_re = div_re(1.0 - ye_re, -ye_im, 1.0 + ye_re, ye_im);
    se_im = div_im(1.0 - ye_re, -ye_im, 1.0 + ye_re, ye_im);
    so_re = div_re(1.0 - yo_re, -yo_im, 1.0 + yo_re, yo_im);
    so_im = div_im(1.0 - yo_re, -yo_im, 1.0 + yo_re, yo_im);

    s11_db = db(0.5 * (se_re + so_re), 0.5 * (se_im + so_im));
    att_db = -db(0.5 * (se_re - so_re), 0.5 * (se_im - so_im));
  end

endmodule
