`timescale 1ns / 1ps

// Reset test of ctrl: every output bit must be 0 or 1 from the moment rst_n is asserted
module ctrl_reset_tb;

  localparam real CLK_PERIOD = 31.25;
  localparam real TIME_LIMIT = 1.0e5;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic       sclk = 1'b0;
  logic       sdi = 1'b0;
  logic       csb = 1'b1;
  logic       sdo, bias_en, rf_en, precharge, det_en, mux_en;
  logic [2:0] mux_sel;

  ctrl dut (.*);

  logic clk_on = 1'b0;
  always #(CLK_PERIOD / 2) if (clk_on || clk) clk = ~clk;

  int unknown_outputs = 0;

  task automatic check(input string label);
    logic [8:0] outputs;
    int count;
    outputs = {sdo, bias_en, rf_en, precharge, det_en, mux_en, mux_sel};
    count = 0;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
    if (count > 0)
      $display("unknown at %0.3f ns, %s: {sdo, bias_en, rf_en, precharge, det_en, mux_en, mux_sel} is %b",
               $realtime, label, outputs);
    unknown_outputs += count;
  endtask

  task automatic check_cycles(input string label, input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #8;
      check(label);
    end
  endtask

  task automatic power_up(input string label, input logic en_level);
    en = en_level;
    #10;
    rst_n = 1'b0;
    #1;
    check({label, ", clk stopped"});
    #100;
    check({label, ", clk stopped"});
    clk_on = 1'b1;
    check_cycles({label, ", clk running"}, 3);
    @(negedge clk);
    #4;
    rst_n = 1'b1;
    #1;
    check({label, ", released"});
    check_cycles({label, ", after release"}, 12);
  endtask

  initial begin
    // inputs known from the start, clk stopped
    power_up("reset with en low", 1'b0);

    en = 1'b1;
    check_cycles("wake after reset", 14);
    @(negedge clk);
    clk_on = 1'b0;
    #40;
    en = 1'b0;
    #1;
    check("en low, clk stopped");
    #200;
    check("en low, clk stopped");

    // second reset with en high and clk stopped
    power_up("reset with en high", 1'b1);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(TIME_LIMIT);
    $fatal(1, "ctrl_reset_tb: time-out at %0.0f ns", $realtime);
  end

endmodule
