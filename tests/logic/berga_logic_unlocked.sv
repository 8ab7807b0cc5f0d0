// BERGA beat logic without the MEAS lockout
// A reference for the testbench only: the logic before MEAS waited for header S
// to change back, with the module name and ports of rtl/berga_logic.sv.
`timescale 1ns/1ps

module berga_logic (
  input  logic clk_ref, rst_n, en, meas, ac, pc_i, pc_q,
  input  logic strb_s_hi, nomb_s_hi, zero_s_hi, nomb_r_hi, zero_r_hi,
  output logic str_s_on, nom_s_on, zero_s_on, nom_r_on, zero_r_on,
  output logic ring_en_s, ring_en_r, ring_oen, meas_act, detect,
  output logic [11:0] n, output logic n_valid, n_ovf,
  output logic [14:0] n_sum, output logic n_done);

  localparam int unsigned BLANK_CYCLES = 8;
  localparam logic [11:0] COUNT_MAX = 12'hfff;

  logic meas_req;
  logic meas_first, meas_sync, meas_keep;
  logic entry, active;
  logic [4:0] window;
  logic vote, beat_prev, rise;
  logic blank_done, started;
  logic [11:0] count;
  logic at_max, store;
  logic [2:0] readings;

  // Measure request
  assign meas_req = en & meas;

  // Synchronise MEAS to CLK_REF
  // The first stage holds a captured request until meas_keep has taken it, so
  // meas_act never drops while any stage is set and the clock is never lost.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      meas_first <= 1'b0;
      meas_sync  <= 1'b0;
      meas_keep  <= 1'b0;
    end else begin
      meas_first <= meas_req | (meas_first & ~meas_keep);
      meas_sync  <= meas_first;
      meas_keep  <= meas_sync;
    end

  assign entry  = meas_sync & ~meas_keep;
  assign active = meas_sync;

  // Keep ring R running through the exit
  // meas_keep falls on the same edge that clears the beat state, so every flop
  // holds its value on any later or runt CLK_REF edge.
  assign meas_act = meas_req | meas_first | meas_keep;

  // Decode the S header with break-before-make
  assign str_s_on  = ~meas_act & en  & nomb_s_hi & ~zero_s_hi;
  assign nom_s_on  =  meas_act       & strb_s_hi & ~zero_s_hi;
  assign zero_s_on = ~meas_act & ~en & strb_s_hi &  nomb_s_hi;
  // Ring S stops while its header changes over in either direction. It restarts
  // in measure mode with its outputs, so bank S is released with the ring's tap
  // at 0 V and not at the phase that AC stress left, and in AC stress once the
  // VSTR switch is sensed on, so a short MEAS pulse never reaches the ring.
  assign ring_en_s =  ring_oen | (en & ac & ~meas_act & ~strb_s_hi);

  // Decode the R header with break-before-make
  assign nom_r_on  =  meas_act & ~zero_r_hi;
  assign zero_r_on = ~meas_act &  nomb_r_hi;
  assign ring_en_r =  meas_act;

  // Open the ring outputs
  // Only once both VDD switches are sensed on, so ring S's outputs never
  // carry VSTR into the comparators while its header changes over.
  assign ring_oen  =  meas_act & ~nomb_s_hi & ~nomb_r_hi;

  // Vote over five samples of PC_I
  assign vote = (window[0] + window[1] + window[2] + window[3] + window[4]) >= 3'd3;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)
      window <= '0;
    else if (!active)
      window <= '0;
    else
      window <= {window[3:0], pc_i};

  // Detect rising edges of the cleaned beat
  // beat_prev reads high until blanking ends, so the first edge needs a low
  // vote seen after blanking.
  assign rise = blank_done & vote & ~beat_prev;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)
      beat_prev <= 1'b1;
    else if (!active)
      beat_prev <= 1'b1;
    else
      beat_prev <= vote | ~blank_done;

  // Count blanking, then cycles since the last edge
  // The counter restarts at 4095 with an overflow reading, so it never wraps.
  assign at_max = blank_done & (count == COUNT_MAX);
  assign store  = (rise & started) | at_max;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      blank_done <= 1'b0;
      started    <= 1'b0;
      count      <= '0;
    end else if (!active) begin
      blank_done <= 1'b0;
      started    <= 1'b0;
      count      <= '0;
    end else if (!blank_done) begin
      blank_done <= (count == 12'(BLANK_CYCLES - 1));
      count      <= (count == 12'(BLANK_CYCLES - 1)) ? 12'd0 : count + 12'd1;
    end else if (rise) begin
      started <= 1'b1;
      count   <= 12'd1;
    end else if (at_max) begin
      started <= 1'b0;
      count   <= 12'd1;
    end else begin
      count <= count + 12'd1;
    end

  // Register DETECT
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)
      detect <= 1'b0;
    else
      detect <= active & rise & started;

  // Store the reading
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      n       <= '0;
      n_valid <= 1'b0;
      n_ovf   <= 1'b0;
    end else if (entry) begin
      n_valid <= 1'b0;
      n_ovf   <= 1'b0;
    end else if (active & store) begin
      n       <= count;
      n_valid <= 1'b1;
      n_ovf   <= n_ovf | (count == COUNT_MAX);
    end

  // Sum the first eight readings
  // Counting the cycles that the readings span needs no adder. An overflow
  // reading taken before any beat edge spans no counted cycles, so it is left
  // out of the sum and shows only as N_OVF.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      n_sum    <= '0;
      n_done   <= 1'b0;
      readings <= '0;
    end else if (entry) begin
      n_sum    <= '0;
      n_done   <= 1'b0;
      readings <= '0;
    end else if (active & started & ~n_done) begin
      n_sum <= n_sum + 15'd1;
      if (store) begin
        n_done   <= (readings == 3'd7);
        readings <= readings + 3'd1;
      end
    end

endmodule
