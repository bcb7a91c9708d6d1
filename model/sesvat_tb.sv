// Self-checking testbench of the sesvat model against closed-form values.

module sesvat_tb;

  real vc, frequency;
  real r1, r2, att_db, s11_db;
  real r1_shift, r2_shift, att_shift, s11_shift;
  logic out_of_range, out_of_range_shift;
  integer failures = 0;

  // DESIGN VALUES
  // 225 ohm per volt, arms of Z0, R1 R2 = Z0 squared, no parasitics
  sesvat_model nominal (
    .vc(vc), .frequency(frequency), .r1(r1), .r2(r2),
    .att_db(att_db), .s11_db(s11_db), .out_of_range(out_of_range)
  );

  // OFFSETS AND SERIES TERMS
  sesvat_model #(
    .LOOP_OFFSET(1.0e-3), .R1_OFFSET(3.0), .MATCH(1.2), .R1_SERIES(2.0), .R2_SERIES(1.0)
  ) shifted (
    .vc(vc), .frequency(frequency), .r1(r1_shift), .r2(r2_shift),
    .att_db(att_shift), .s11_db(s11_shift), .out_of_range(out_of_range_shift)
  );

  task automatic check(input string what, input real got, input real want, input real tolerance);
    if (got - want > tolerance || want - got > tolerance) begin
      $error("%s: %.6f, expected %.6f", what, got, want);
      failures = failures + 1;
    end
  endtask

  task automatic check_flag(input string what, input logic got, input logic want);
    if (got !== want) begin
      $error("%s: out_of_range = %b, expected %b", what, got, want);
      failures = failures + 1;
    end
  endtask

  task automatic apply(input real control, input real hertz);
    vc = control;
    frequency = hertz;
    #1;
  endtask

  initial begin
    // LAW
    // S21 = Z0 / (Z0 + R1) when the bridged-T is matched
    apply(0.4, 1.0e9);
    check("R1 at 0.4 V", r1, 90.0, 1e-6);
    check("R2 at 0.4 V", r2, 27.777778, 1e-5);
    check("attenuation at 0.4 V", att_db, 8.943161, 1e-5);
    if (s11_db > -100.0) begin
      $error("S11 at 0.4 V: %.3f dB, expected a match", s11_db);
      failures = failures + 1;
    end
    check_flag("0.4 V, 1 GHz", out_of_range, 1'b0);

    apply(0.8, 2.0e9);
    check("attenuation at 0.8 V", att_db, 13.255156, 1e-5);

    // LOOP LIMITS
    apply(0.05, 1.0e9);
    check("R1 at the replica floor", r1, 22.5, 1e-6);
    check("attenuation at the replica floor", att_db, 3.227360, 1e-5);
    apply(1.1, 1.0e9);
    check("R1 at the replica ceiling", r1, 225.0, 1e-6);
    check("attenuation at the replica ceiling", att_db, 14.807254, 1e-5);

    // OFFSETS AND SERIES TERMS
    // R1 = (0.01 + 0.001) / (2 / 18000) + 3, R2 = 1.2 * 2500 / (R1 - 2) + 1
    apply(0.4, 1.0e9);
    check("shifted R1 at 0.4 V", r1_shift, 102.0, 1e-6);
    check("shifted R2 at 0.4 V", r2_shift, 31.0, 1e-6);

    // RANGE
    apply(1.25, 1.0e9);
    check_flag("1.25 V", out_of_range, 1'b1);
    apply(-0.05, 1.0e9);
    check_flag("-0.05 V", out_of_range, 1'b1);
    apply(0.5, 5.0e9);
    check_flag("5 GHz", out_of_range, 1'b1);
    apply(0.5, 1.0e6);
    check_flag("1 MHz", out_of_range, 1'b1);
    apply(1.2, 3.0e9);
    check_flag("1.2 V, 3 GHz", out_of_range, 1'b0);

    if (failures != 0)
      $fatal(1, "sesvat_tb: %0d failures", failures);
    $display("sesvat_tb: PASS");
    $finish;
  end

endmodule
