// Runs the sesvat model over the control and frequency points listed in a file.

module sesvat_sweep;

  // MODEL PARAMETERS
  // Set from a fit with iverilog -P sesvat_sweep.NAME=VALUE.
  parameter real VC_MIN = 0.0;
  parameter real VC_MAX = 1.2;
  parameter real F_MIN = 10.0e6;
  parameter real F_MAX = 3.0e9;
  parameter real R_ARM = 50.0;
  parameter real DIV_RATIO = 1.0 / 40.0;
  parameter real LOOP_OFFSET = 0.0;
  parameter real REP_FLOOR = 2.5e-3;
  parameter real REP_CEILING = 25.0e-3;
  parameter real REP_RATIO = 2.0;
  parameter real I_REP = 1.0 / 18000.0;
  parameter real R1_OFFSET = 0.0;
  parameter real MATCH = 1.0;
  parameter real R1_SERIES = 0.0;
  parameter real R2_SERIES = 0.0;
  parameter real C_PORT = 0.0;
  parameter real C_BRIDGE = 0.0;
  parameter real C_MID = 0.0;

  real vc, frequency, r1, r2, att_db, s11_db;
  logic out_of_range;

  sesvat_model #(
    .VC_MIN(VC_MIN), .VC_MAX(VC_MAX), .F_MIN(F_MIN), .F_MAX(F_MAX),
    .R_ARM(R_ARM), .DIV_RATIO(DIV_RATIO), .LOOP_OFFSET(LOOP_OFFSET),
    .REP_FLOOR(REP_FLOOR), .REP_CEILING(REP_CEILING), .REP_RATIO(REP_RATIO),
    .I_REP(I_REP), .R1_OFFSET(R1_OFFSET),
    .MATCH(MATCH), .R1_SERIES(R1_SERIES), .R2_SERIES(R2_SERIES),
    .C_PORT(C_PORT), .C_BRIDGE(C_BRIDGE), .C_MID(C_MID)
  ) model (
    .vc(vc), .frequency(frequency), .r1(r1), .r2(r2),
    .att_db(att_db), .s11_db(s11_db), .out_of_range(out_of_range)
  );

  // POINTS
  // One "vc frequency" pair a line in, one "point" line out for each.
  string path;
  integer file, count;
  real control, hertz;

  initial begin
    if (!$value$plusargs("points=%s", path))
      $fatal(1, "sesvat_sweep: no +points=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "sesvat_sweep: cannot open %s", path);

    count = $fscanf(file, " %f %f", control, hertz);
    while (count == 2) begin
      vc = control;
      frequency = hertz;
      #1;
      $display("point %.6f %.6e %.6f %.6f %.6f %.6f %0d",
               vc, frequency, r1, r2, att_db, s11_db, out_of_range);
      count = $fscanf(file, " %f %f", control, hertz);
    end
    if (!$feof(file))
      $fatal(1, "sesvat_sweep: unreadable line in %s", path);
    $fclose(file);
    $finish;
  end

endmodule
