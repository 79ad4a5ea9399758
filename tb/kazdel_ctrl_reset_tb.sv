`timescale 1ns / 1ps

module kazdel_ctrl_reset_tb;

  localparam logic [23:0] TRIM_RESET = {4{6'd32}};
  localparam real SAMPLE_NS = 0.5;
  localparam real SCLK_PERIOD_NS = 40.0;
  localparam real TRIG_PERIOD_NS = 10.0;
  localparam real TRIG_HIGH_NS = 2.0;

  // DUT
  logic        rst_n;
  logic        sclk;
  logic        sdi;
  logic        load;
  logic        trig;
  logic        sdo;
  logic [15:0] code;
  logic [23:0] trim;

  kazdel_ctrl dut (
    .rst_n(rst_n),
    .sclk (sclk),
    .sdi  (sdi),
    .load (load),
    .sdo  (sdo),
    .trig (trig),
    .code (code),
    .trim (trim)
  );

  // COUNTS
  int  unknown_outputs = 0;
  int  reset_checks = 0;
  int  failures = 0;
  int  samples = 0;
  bit  sampling = 1'b0;
  bit  clocks_on = 1'b0;

  // Every output bit that is x or z counts once at each sample.
  task automatic sample();
    logic [40:0] outputs;
    outputs = {sdo, code, trim};
    samples++;
    for (int index = 0; index < 41; index++) begin
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknown_outputs++;
        if (unknown_outputs <= 10) $display("unknown output bit %0d (%b) at %0.3f ns", index, outputs[index], $realtime);
      end
    end
  endtask

  always begin : periodic
    wait (sampling);
    sample();
    #(SAMPLE_NS);
  end

  always @(sdo or code or trim) if (sampling) sample();

  task automatic expect_reset_values(input string when);
    reset_checks++;
    if (code !== 16'h0000 || trim !== TRIM_RESET || sdo !== 1'b0) begin
      failures++;
      $display("%s: code %h, trim %h, sdo %b; expected 0000, %h, 0", when, code, trim, sdo, TRIM_RESET);
    end
  endtask

  // CLOCKS
  // Both clocks stay x until they are started, so no edge reaches the flops before then.
  always begin : serial_clock
    wait (clocks_on);
    sclk = 1'b0;
    #(SCLK_PERIOD_NS / 2.0);
    sclk = 1'b1;
    #(SCLK_PERIOD_NS / 2.0);
  end

  always begin : trigger_clock
    wait (clocks_on);
    trig = 1'b0;
    #(TRIG_PERIOD_NS - TRIG_HIGH_NS);
    trig = 1'b1;
    #(TRIG_HIGH_NS);
  end

  // SEQUENCE
  initial begin : stimulus
    rst_n = 1'b1;
    sclk = 1'bx;
    sdi = 1'bx;
    load = 1'bx;
    trig = 1'bx;

    #10.0;
    rst_n = 1'b0;
    #0.1;
    sampling = 1'b1;
    #50.0;
    expect_reset_values("during reset");

    rst_n = 1'b1;
    #50.0;
    expect_reset_values("after release, clocks still");

    // The host drives its idle levels once the clocks run.
    sdi = 1'b0;
    load = 1'b0;
    clocks_on = 1'b1;
    repeat (40) begin
      @(posedge sclk);
      #1.0;
      expect_reset_values("clocks running");
    end
    repeat (8) begin
      @(posedge trig);
      #1.0;
      expect_reset_values("trigger running");
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_checks = %0d", reset_checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
