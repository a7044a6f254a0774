// dumsd2 model run
`timescale 1ns / 1ps

module dumsd2_model_run;

  localparam real CLOCK_HZ = 64.0e3;
  localparam real HALF_PERIOD_NS = 0.5e9 / CLOCK_HZ;
  localparam real VREF = 0.5;
  localparam real PI = 3.14159265358979323846;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  real vin = 0.0;
  logic dout;
  real v1;
  real v2;

  string bits_path;
  integer cycles = 65536;
  integer seed = 1;
  real amplitude = 0.0;
  real frequency = 0.0;
  real dc = 0.0;
  real gain1_db = 1000.0;
  real gain2_db = 1000.0;
  real parasitic1 = 0.0;
  real parasitic2 = 0.0;
  real ktc_uv = 0.0;
  real ota_uv = 0.0;
  real offset_mv = 0.0;
  real v1_start = 0.0;
  real v2_start = 0.0;

  integer file;
  integer ones = 0;
  real v1_peak = 0.0;
  real v2_peak = 0.0;

  dumsd2_model model (
      .clk(clk),
      .rst_n(rst_n),
      .vin(vin),
      .dout(dout),
      .v1(v1),
      .v2(v2)
  );

  function automatic real input_at(input integer n);
    return VREF * (dc + amplitude * $sin(2.0 * PI * frequency * n / CLOCK_HZ));
  endfunction

  initial begin
    // read the run settings
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "model run: +bits=PATH is required");
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("dc=%f", dc));
    void'($value$plusargs("gain1_db=%f", gain1_db));
    void'($value$plusargs("gain2_db=%f", gain2_db));
    void'($value$plusargs("parasitic1=%f", parasitic1));
    void'($value$plusargs("parasitic2=%f", parasitic2));
    void'($value$plusargs("ktc_uv=%f", ktc_uv));
    void'($value$plusargs("ota_uv=%f", ota_uv));
    void'($value$plusargs("offset_mv=%f", offset_mv));
    void'($value$plusargs("v1_start=%f", v1_start));
    void'($value$plusargs("v2_start=%f", v2_start));
    if (cycles < 1) $fatal(1, "model run: +cycles=%0d must be at least 1", cycles);

    file = $fopen(bits_path, "w");
    if (file == 0) $fatal(1, "model run: cannot write %s", bits_path);

    // load the parameters and the start state through a reset
    model.configure(gain1_db, gain2_db, parasitic1, parasitic2, ktc_uv, ota_uv, offset_mv, seed,
                    v1_start, v2_start);
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;

    // report the integrator coefficients
    $display("leakage1 = %.9f", model.leakage(gain1_db, model.SWITCHED1, parasitic1));
    $display("leakage2 = %.9f", model.leakage(gain2_db, model.SWITCHED2, parasitic2));
    $display("gain_error1 = %.9f", model.gain_error(gain1_db, model.SWITCHED1, parasitic1));
    $display("gain_error2 = %.9f", model.gain_error(gain2_db, model.SWITCHED2, parasitic2));

    // clock the loop, one bit a cycle
    for (integer n = 0; n < cycles; n++) begin
      vin = input_at(n);
      #(HALF_PERIOD_NS) clk = 1'b1;
      #(HALF_PERIOD_NS) clk = 1'b0;
      $fdisplay(file, "%0d", dout);
      ones += dout;
      if ((v1 < 0 ? -v1 : v1) > v1_peak) v1_peak = v1 < 0 ? -v1 : v1;
      if ((v2 < 0 ? -v2 : v2) > v2_peak) v2_peak = v2 < 0 ? -v2 : v2;
    end
    $fclose(file);

    $display("model run: %0d cycles into %s", cycles, bits_path);
    $display("density = %.6f", 2.0 * ones / cycles - 1.0);
    $display("v1_peak = %.6f", v1_peak);
    $display("v2_peak = %.6f", v2_peak);
    $finish;
  end

endmodule
