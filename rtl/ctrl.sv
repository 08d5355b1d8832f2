`timescale 1ns / 1ps

// Test-mode register and power sequencer of the LNVGA. The serial port is
// oversampled by clk: a frame of exactly 8 sclk rising edges is latched when
// csb rises, any other frame is dropped, and the old contents shift out on sdo.
// A rising en raises bias_en at once, and precharge after a two-stage
// synchroniser until rf_en rises rf_delay cycles later. A falling en clears
// rf_en, precharge and bias_en at once without waiting for clk, because the
// receiver may stop clk for the idle slot, and keep_bias holds bias_en high
// through it.
module ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       sclk,
    input  logic       sdi,
    input  logic       csb,
    output logic       sdo,
    output logic       bias_en,
    output logic       rf_en,
    output logic       precharge,
    output logic       det_en,
    output logic       mux_en,
    output logic [2:0] mux_sel
);

  localparam logic [7:0] RESET_VALUE = 8'h40;

  logic [7:0] register;
  logic [7:0] shifter;
  logic [3:0] edge_count;
  logic [1:0] sclk_sync, sdi_sync, csb_sync;
  logic       sclk_last, csb_last;
  logic [1:0] en_sync;
  logic       bias_on, rf_on, precharge_on;
  logic [3:0] delay_count;

  wire keep_bias = register[5];
  wire [3:0] rf_delay_cycles = {1'b0, register[7:6], 1'b0} + 4'd2;

  // serial port
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sclk_sync  <= '0;
      sdi_sync   <= '0;
      csb_sync   <= '1;
      sclk_last  <= 1'b0;
      csb_last   <= 1'b1;
      shifter    <= '0;
      edge_count <= '0;
      register   <= RESET_VALUE;
    end else begin
      sclk_sync <= {sclk_sync[0], sclk};
      sdi_sync  <= {sdi_sync[0], sdi};
      csb_sync  <= {csb_sync[0], csb};
      sclk_last <= sclk_sync[1];
      csb_last  <= csb_sync[1];

      if (csb_last && !csb_sync[1]) begin
        shifter    <= register;
        edge_count <= '0;
      end else if (!csb_sync[1] && sclk_sync[1] && !sclk_last) begin
        shifter <= {shifter[6:0], sdi_sync[1]};
        if (edge_count != 4'd15) edge_count <= edge_count + 4'd1;
      end

      if (!csb_last && csb_sync[1] && edge_count == 4'd8) register <= shifter;
    end
  end

  assign sdo = shifter[7];

  // wake sequencer
  // en low resets the sequencer directly, so power-down never waits for a clk
  // edge, and keep_bias lets bias_on ride through. The delay counter also waits
  // for the synchroniser, so when en rises only en_sync[0] can leave reset
  // near a clk edge with a 1 at its input, even when keep_bias already holds
  // bias_on, and en_sync[1] resolves it. precharge_on and bias_on rise at the
  // edge that sees en_sync[1], and precharge_on falls at the edge where rf_on
  // rises.
  // Written as always_comb, so that both resets see an edge at time 0 when en
  // starts low; a continuous assign left the sequencer unknown in simulation
  // until the first clk edge.
  logic sequence_rst_n, bias_rst_n;
  always_comb sequence_rst_n = rst_n & en;
  always_comb bias_rst_n = rst_n & (en | keep_bias);

  // rf_on rises at the clk edge where rf_due is seen
  wire rf_due = en_sync[1] && bias_on && !rf_on && delay_count + 4'd1 >= rf_delay_cycles;

  always_ff @(posedge clk or negedge sequence_rst_n) begin
    if (!sequence_rst_n) begin
      en_sync      <= '0;
      rf_on        <= 1'b0;
      precharge_on <= 1'b0;
      delay_count  <= '0;
    end else begin
      en_sync <= {en_sync[0], 1'b1};
      if (en_sync[1] && bias_on && !rf_on) begin
        if (rf_due) rf_on <= 1'b1;
        delay_count <= delay_count + 4'd1;
      end
      precharge_on <= en_sync[1] && !rf_on && !rf_due;
    end
  end

  always_ff @(posedge clk or negedge bias_rst_n) begin
    if (!bias_rst_n) bias_on <= 1'b0;
    else if (en_sync[1]) bias_on <= 1'b1;
  end

  // bias_en follows en without waiting for the synchroniser, so that the bias
  // has started by the time rf_en rises, and bias_on holds it after en falls
  // when keep_bias is set. bias_on rises only while en holds bias_en high, and
  // an edge of en, rst_n or keep_bias moves the two terms the same way or only
  // one of them, so bias_en cannot glitch. The exception is en falling within
  // a clk-to-q of the edge that sets bias_on with keep_bias set, which can
  // leave bias_en low for a fraction of a ns before the hold takes over.
  assign bias_en = bias_on | (en & rst_n);
  assign rf_en   = rf_on;

  // precharge_on falls at the edge where rf_on rises. The gate keeps precharge
  // low while rf_on is high even when the two flops switch a little apart at
  // that edge, and each of its transitions moves one input, or both towards 0,
  // so precharge cannot glitch.
  assign precharge = precharge_on & ~rf_on;

  assign det_en  = register[4];
  assign mux_en  = register[3];
  assign mux_sel = register[2:0];

endmodule
