`timescale 1ns / 1ps

// Self-checking testbench of ctrl against a behavioural model of its register and sequencer
module ctrl_tb;

  localparam real CLK_PERIOD = 31.25;
  // sclk at about 1 MHz drifts against clk; clk/4 is the fastest the port allows
  localparam real SCLK_HALF = 517.3;
  localparam real SCLK_HALF_FAST = 62.5;
  localparam logic [7:0] RESET_VALUE = 8'h40;
  localparam int SYNC_STAGES = 2;
  localparam real TIME_LIMIT = 1.0e6;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic       sclk = 1'b0;
  logic       sdi = 1'b0;
  logic       csb = 1'b1;
  logic       sdo, bias_en, rf_en, precharge, det_en, mux_en;
  logic [2:0] mux_sel;

  ctrl dut (.*);

  // clock, stopped low
  logic clk_on = 1'b1;
  int   clk_edges = 0;
  always #(CLK_PERIOD / 2) if (clk_on || clk) clk = ~clk;
  always @(posedge clk) clk_edges++;

  // reference model: serial register
  logic [7:0] model_register = RESET_VALUE;
  logic [7:0] model_shifter = '0;
  logic       model_frame_open = 1'b0;
  int         model_frame_edges = 0;

  always @(negedge rst_n) begin
    model_register   = RESET_VALUE;
    model_frame_open = 1'b0;
  end

  always @(negedge csb) begin
    model_frame_open  = rst_n;
    model_frame_edges = 0;
    model_shifter     = model_register;
  end

  always @(posedge sclk) begin
    if (!csb && model_frame_open) begin
      model_shifter = {model_shifter[6:0], sdi};
      model_frame_edges++;
    end
  end

  always @(posedge csb) begin
    if (model_frame_open && model_frame_edges == 8) model_register = model_shifter;
    model_frame_open = 1'b0;
  end

  // reference model: wake sequencer
  // bias_en rises with en, and the held bias (bias_on in the controller) is set
  // one clk after the two-stage synchroniser. rf_en follows rf_delay cycles
  // after both the synchronised en and the held bias are high, which when
  // keep_bias already holds the bias is the synchroniser's output. precharge is
  // high from the clk that sees the synchronised en until rf_en rises.
  logic model_bias = 1'b0;
  logic model_bias_held = 1'b0;
  logic model_rf = 1'b0;
  logic model_precharge = 1'b0;
  int   wake_edges = 0;
  int   ready_edge = 0;
  realtime wake_at = -1.0;

  function automatic int rf_delay_cycles(input logic [7:0] value);
    return 2 * (int'(value[7:6]) + 1);
  endfunction

  always @(posedge en or posedge rst_n) begin
    if (en && rst_n) begin
      wake_edges = 0;
      wake_at    = $realtime;
      ready_edge = model_bias_held ? SYNC_STAGES : SYNC_STAGES + 1;
    end
  end

  always @(posedge clk) begin
    if (rst_n && en) begin
      wake_edges++;
      if (wake_edges == SYNC_STAGES + 1) model_bias_held = 1'b1;
      if (wake_edges >= ready_edge + rf_delay_cycles(model_register)) model_rf = 1'b1;
      model_precharge = wake_edges >= SYNC_STAGES + 1 && !model_rf;
    end
  end

  always @(en or rst_n or model_register) begin
    if (!rst_n) begin
      model_bias_held = 1'b0;
      model_rf        = 1'b0;
      model_precharge = 1'b0;
    end else if (!en) begin
      model_rf        = 1'b0;
      model_precharge = 1'b0;
      if (!model_register[5]) model_bias_held = 1'b0;
    end
    model_bias = model_bias_held || (en && rst_n);
  end

  // comparison
  int failures = 0;

  task automatic compare(input string label, input string signal, input logic [2:0] seen,
                         input logic [2:0] expected);
    if (seen !== expected) begin
      failures++;
      $display("miss at %0.3f ns, %s: %s is %0d, expected %0d", $realtime, label, signal, seen, expected);
    end
  endtask

  task automatic check_outputs(input string label);
    compare(label, "bias_en", bias_en, model_bias);
    compare(label, "rf_en", rf_en, model_rf);
    compare(label, "precharge", precharge, model_precharge);
    compare(label, "det_en", det_en, model_register[4]);
    compare(label, "mux_en", mux_en, model_register[3]);
    compare(label, "mux_sel", mux_sel, model_register[2:0]);
  endtask

  // precharge between the sampled comparisons. Each check runs 1 ps after its
  // event, once the outputs have settled. precharge is never high together
  // with rf_en or while en or rst_n is low. It rises only at the clk edge that
  // sees the synchronised en, while bias_en is already high, and it falls only
  // as rf_en rises or at once when en or rst_n falls. Every change is checked,
  // so that a glitch, even one of zero width, is a miss, and the rises are
  // counted against the model's.
  localparam real SETTLE = 0.001;
  realtime clk_rise_at = -1.0, bias_rise_at = -1.0, rf_rise_at = -1.0, precharge_fall_at = -1.0;
  int precharge_rises = 0, model_precharge_rises = 0;
  logic precharge_last = 1'b0;

  always @(posedge clk) clk_rise_at = $realtime;
  always @(posedge bias_en) bias_rise_at = $realtime;
  always @(posedge rf_en) rf_rise_at = $realtime;
  always @(posedge model_precharge) model_precharge_rises++;

  task automatic precharge_miss(input string what);
    failures++;
    $display("miss at %0.3f ns, precharge %s", $realtime, what);
  endtask

  always @(precharge or rf_en or en or rst_n) begin
    #(SETTLE);
    if (precharge === 1'b1 && rf_en !== 1'b0) precharge_miss("high together with rf_en");
    if (precharge === 1'b1 && (en !== 1'b1 || rst_n !== 1'b1)) precharge_miss("high while en or rst_n is low");
  end

  always @(precharge) begin
    logic was;
    realtime at;
    was = precharge_last;
    precharge_last = precharge;
    at = $realtime;
    if (precharge !== 1'b0 && precharge !== 1'b1) begin
      precharge_miss("unknown");
    end else if (precharge === 1'b1 && was !== 1'b1) begin
      precharge_rises++;
      #(SETTLE);
      if (precharge !== 1'b1) precharge_miss("rose for less than 1 ps");
      if (clk_rise_at != at) precharge_miss("rose away from a rising clk");
      else if (wake_edges != SYNC_STAGES + 1)
        precharge_miss($sformatf("rose at clk %0d after the wake began", wake_edges));
      if (bias_en !== 1'b1) precharge_miss("rose without bias_en");
      else if (bias_rise_at == at) precharge_miss("rose together with bias_en");
      precharge_last = precharge;
    end else if (precharge === 1'b0 && was === 1'b1) begin
      precharge_fall_at = at;
      #(SETTLE);
      if (en === 1'b1 && rst_n === 1'b1) begin
        if (precharge !== 1'b0) precharge_miss("fell for less than 1 ps");
        if (rf_rise_at != at || rf_en !== 1'b1) precharge_miss("fell without rf_en rising");
      end
      precharge_last = precharge;
    end
  end

  // every rise of rf_en ends a precharge at the same instant
  always @(posedge rf_en) begin
    realtime at;
    at = $realtime;
    #(SETTLE);
    if (precharge_fall_at != at) precharge_miss("did not fall as rf_en rose");
  end

  // bias_en between the sampled comparisons, in the same way. It rises only at
  // the instant the wake begins (en rising with rst_n high, or rst_n rising
  // with en high), whether clk runs or not.
  int bias_rises = 0, model_bias_rises = 0;
  logic bias_last = 1'b0;

  always @(posedge model_bias) model_bias_rises++;

  task automatic bias_miss(input string what);
    failures++;
    $display("miss at %0.3f ns, bias_en %s", $realtime, what);
  endtask

  always @(bias_en) begin
    logic was;
    realtime at;
    was = bias_last;
    bias_last = bias_en;
    at = $realtime;
    if (bias_en !== 1'b0 && bias_en !== 1'b1) begin
      bias_miss("unknown");
    end else if (bias_en === 1'b1 && was !== 1'b1) begin
      bias_rises++;
      #(SETTLE);
      if (bias_en !== 1'b1) bias_miss("rose for less than 1 ps");
      if (wake_at != at) bias_miss("rose away from the start of a wake");
      bias_last = bias_en;
    end else if (bias_en === 1'b0 && was === 1'b1) begin
      #(SETTLE);
      if (bias_en !== 1'b0) bias_miss("fell for less than 1 ps");
      bias_last = bias_en;
    end
  end

  // stimulus
  task automatic clock_cycles(input string label, input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #8;
      check_outputs(label);
    end
  endtask

  // Frames start 5 ns after a falling clk, so no sclk edge of either rate
  // lands on a rising clk. sdi changes while sclk is low and sdo is read just
  // before each rising sclk, as a host would.
  task automatic open_frame;
    @(negedge clk);
    #5;
    csb = 1'b0;
  endtask

  task automatic shift_bits(input string label, input int count, input logic [31:0] bits, input real half);
    for (int index = count - 1; index >= 0; index--) begin
      sdi = bits[index];
      #(half);
      if (model_frame_open) compare(label, "sdo", sdo, model_shifter[7]);
      check_outputs(label);
      sclk = 1'b1;
      #(half);
      sclk = 1'b0;
    end
  endtask

  task automatic close_frame(input string label, input real half);
    #(half);
    check_outputs(label);
    csb = 1'b1;
    sdi = 1'b0;
    repeat (4) @(posedge clk);
    #8;
    check_outputs(label);
  endtask

  task automatic frame(input string label, input int count, input logic [31:0] bits, input real half);
    open_frame;
    #(2 * half);
    shift_bits(label, count, bits, half);
    close_frame(label, half);
  endtask

  task automatic raise_en;
    @(negedge clk);
    #3;
    en = 1'b1;
  endtask

  task automatic lower_en;
    @(negedge clk);
    #3;
    en = 1'b0;
    #1;
  endtask

  // clk stops low two cycles before en falls and no edge follows it (design review R12)
  task automatic sleep_without_clk(input string label);
    int edges;
    @(negedge clk);
    clk_on = 1'b0;
    #(2 * CLK_PERIOD);
    edges = clk_edges;
    en = 1'b0;
    #1;
    check_outputs(label);
    #500;
    check_outputs(label);
    if (clk_edges != edges) $fatal(1, "ctrl_tb: clk ran after en fell in %s", label);
    clk_on = 1'b1;
  endtask

  // en falls with clk stopped while precharge is high (design review R12)
  task automatic sleep_in_precharge(input string label);
    if (precharge !== 1'b1) precharge_miss($sformatf("low before the sleep in %s", label));
    sleep_without_clk(label);
  endtask

  // en rises with clk stopped low, and clk restarts 500 ns later
  localparam real BIAS_LAG = 2.0;

  task automatic wake_without_clk(input string label);
    int edges;
    @(negedge clk);
    clk_on = 1'b0;
    #(2 * CLK_PERIOD);
    edges = clk_edges;
    en = 1'b1;
    #(BIAS_LAG);
    if (bias_en !== 1'b1) bias_miss($sformatf("low %0.1f ns after en rose with clk stopped in %s", BIAS_LAG, label));
    check_outputs(label);
    #500;
    check_outputs(label);
    if (clk_edges != edges) $fatal(1, "ctrl_tb: clk ran before the wake in %s", label);
    clk_on = 1'b1;
  endtask

  // bias_en must be high before the first clk after en rose, and precharge
  // must rise at the clk that sees the synchronised en and fall as rf_en
  // rises; "from clk 3 to 5" means high at the third clk after en rose and
  // low again at the fifth. Cycle 0 is the time before the first clk.
  task automatic report_delay(input int setting);
    int bias_cycle, rf_cycle, precharge_cycle, precharge_low_cycle;
    #1;
    bias_cycle = bias_en === 1'b1 ? 0 : -1;
    rf_cycle = -1;
    precharge_cycle = -1;
    precharge_low_cycle = -1;
    for (int cycle = 1; cycle <= SYNC_STAGES + 1 + rf_delay_cycles({setting[1:0], 6'b0}) + 3; cycle++) begin
      @(posedge clk);
      #8;
      check_outputs($sformatf("wake, rf_delay %0d", setting));
      if (bias_en === 1'b1 && bias_cycle < 0) bias_cycle = cycle;
      if (rf_en === 1'b1 && rf_cycle < 0) rf_cycle = cycle;
      if (precharge === 1'b1 && precharge_cycle < 0) precharge_cycle = cycle;
      if (precharge === 1'b0 && precharge_cycle > 0 && precharge_low_cycle < 0) precharge_low_cycle = cycle;
    end
    $display("rf_delay %0d: bias_en at clk %0d and rf_en at clk %0d after en rose, precharge from clk %0d to %0d",
             setting, bias_cycle, rf_cycle, precharge_cycle, precharge_low_cycle);
    if (bias_cycle != 0 || precharge_cycle != SYNC_STAGES + 1 || precharge_low_cycle != rf_cycle || rf_cycle < 0) begin
      failures++;
      $display("miss, wake, rf_delay %0d: bias_en is late, or precharge is not high from the synchronised en to rf_en",
               setting);
    end
  endtask

  // reset while a frame is shifting in, with the chain awake
  task automatic reset_in_frame;
    open_frame;
    #(2 * SCLK_HALF);
    shift_bits("frame cut by reset", 4, 4'b1011, SCLK_HALF);
    rst_n = 1'b0;
    #1;
    check_outputs("reset in a frame");
    shift_bits("reset in a frame", 2, 2'b11, SCLK_HALF);
    rst_n = 1'b1;
    shift_bits("frame after reset", 4, 4'b0110, SCLK_HALF);
    close_frame("frame after reset", SCLK_HALF);
  endtask

  initial begin
    #10;
    rst_n = 1'b0;
    #1;
    check_outputs("reset, clk running");
    clock_cycles("reset", 3);
    @(negedge clk);
    #4;
    rst_n = 1'b1;
    clock_cycles("after reset", 4);

    // register writes, each frame reading back the one before
    frame("frame of 8", 8, 8'h9D, SCLK_HALF);
    frame("frame of 8", 8, 8'h2A, SCLK_HALF);
    frame("frame of 8 at clk/4", 8, 8'hD3, SCLK_HALF_FAST);
    frame("frame of 7", 7, 7'h2C, SCLK_HALF);
    frame("frame of 9", 9, 9'h12C, SCLK_HALF);
    frame("frame of 9 at clk/4", 9, 9'h0EC, SCLK_HALF_FAST);
    frame("frame of 24", 24, 24'h5AA50C, SCLK_HALF);
    frame("empty frame", 0, 0, SCLK_HALF);
    frame("frame of 7 at clk/4", 7, 7'h6C, SCLK_HALF_FAST);
    frame("frame of 8", 8, 8'h05, SCLK_HALF);

    // every rf_delay setting, en falling with clk running
    for (int setting = 0; setting < 4; setting++) begin
      frame("rf_delay write", 8, {setting[1:0], 6'b0_1_0_101}, SCLK_HALF);
      raise_en;
      report_delay(setting);
      lower_en;
      check_outputs("en low, clk running");
      clock_cycles("en low, clk running", 4);
    end

    // en shorter than the synchroniser
    raise_en;
    clock_cycles("short en", 1);
    lower_en;
    check_outputs("short en");
    clock_cycles("after short en", 8);

    // en falling while precharge is high, clk running
    raise_en;
    clock_cycles("wake to precharge", 4);
    if (precharge !== 1'b1) precharge_miss("low before en fell with clk running");
    lower_en;
    check_outputs("en low in precharge, clk running");
    clock_cycles("en low in precharge, clk running", 4);

    // keep_bias through an idle slot with clk stopped, then a wake with the bias held.
    // An en shorter than the synchroniser leaves nothing for keep_bias to hold.
    frame("keep_bias write", 8, 8'h72, SCLK_HALF);
    raise_en;
    clock_cycles("short en, keep_bias", 1);
    lower_en;
    check_outputs("short en, keep_bias");
    clock_cycles("after short en, keep_bias", 8);
    raise_en;
    clock_cycles("wake, keep_bias", 12);
    sleep_without_clk("en low with clk stopped, keep_bias");
    clock_cycles("idle, keep_bias", 20);
    raise_en;
    clock_cycles("wake with bias held", 12);
    sleep_without_clk("en low with clk stopped, keep_bias");
    clock_cycles("idle, keep_bias", 4);
    wake_without_clk("wake with bias held and clk stopped");
    clock_cycles("wake with bias held, clk restarted", 12);
    sleep_without_clk("en low with clk stopped, keep_bias");
    clock_cycles("idle, keep_bias", 4);
    raise_en;
    clock_cycles("wake with bias held to precharge", 3);
    sleep_in_precharge("en low in precharge with clk stopped, keep_bias");
    clock_cycles("idle, keep_bias", 4);
    frame("keep_bias cleared while idle", 8, 8'h50, SCLK_HALF);
    clock_cycles("idle", 4);

    // en low with clk stopped clears both enables
    raise_en;
    clock_cycles("wake", 12);
    sleep_without_clk("en low with clk stopped");
    clock_cycles("idle", 4);
    raise_en;
    clock_cycles("wake to precharge", 3);
    sleep_in_precharge("en low in precharge with clk stopped");
    clock_cycles("idle", 4);

    // en rising with clk stopped raises bias_en alone, and the rest follows once clk runs
    wake_without_clk("wake with clk stopped");
    clock_cycles("wake with clk stopped, clk restarted", 12);
    sleep_without_clk("en low with clk stopped after a wake with clk stopped");
    clock_cycles("idle", 4);

    // reset in a frame while awake, the frame is dropped and the chain wakes again
    frame("keep_bias write", 8, 8'h3F, SCLK_HALF);
    raise_en;
    clock_cycles("wake before reset", 12);
    reset_in_frame;
    clock_cycles("awake after reset", 4);

    // reset while precharge is high, with en high; the chain wakes again after it
    @(negedge clk);
    #4;
    rst_n = 1'b0;
    #1;
    check_outputs("reset while awake");
    clock_cycles("reset while awake", 2);
    @(negedge clk);
    #4;
    rst_n = 1'b1;
    clock_cycles("wake after reset to precharge", 3);
    if (precharge !== 1'b1) precharge_miss("low before the reset");
    rst_n = 1'b0;
    #1;
    check_outputs("reset in precharge");
    clock_cycles("reset in precharge", 2);
    @(negedge clk);
    #4;
    rst_n = 1'b1;
    clock_cycles("wake after reset in precharge", 12);
    frame("frame of 8 after reset", 8, 8'hA9, SCLK_HALF);
    lower_en;
    check_outputs("en low after reset");
    clock_cycles("idle", 4);

    $display("precharge rose %0d times, the model's %0d times", precharge_rises, model_precharge_rises);
    if (precharge_rises != model_precharge_rises) failures++;
    $display("bias_en rose %0d times, the model's %0d times", bias_rises, model_bias_rises);
    if (bias_rises != model_bias_rises) failures++;
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(TIME_LIMIT);
    $fatal(1, "ctrl_tb: time-out at %0.0f ns", $realtime);
  end

endmodule
