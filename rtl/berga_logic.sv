// BERGA beat logic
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

  logic meas_req, meas_s, run_r;
  logic meas_first, meas_sync, meas_keep, lock;
  logic nomb_first, nomb_sync;
  logic entry, active;
  logic [4:0] window;
  logic vote, beat_prev, rise;
  logic blank_done, started;
  logic [11:0] count;
  logic at_max, store;
  logic [2:0] readings;

  // Measure request
  assign meas_req = en & meas;

  // Synchronise header S's VDD switch sense
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      nomb_first <= 1'b1;
      nomb_sync  <= 1'b1;
    end else begin
      nomb_first <= nomb_s_hi;
      nomb_sync  <= nomb_first;
    end

  // Synchronise MEAS to CLK_REF
  // A new request is taken only while the lock is clear. The first stage then
  // follows MEAS and holds until meas_keep has taken it, so a captured
  // request always runs a whole change-over. meas_keep waits for header S's
  // VDD switch to be sensed on, so the way back never starts from a header
  // that is still on its way to VDD.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      meas_first <= 1'b0;
      meas_sync  <= 1'b0;
      meas_keep  <= 1'b0;
    end else begin
      meas_first <= (meas_req & (meas_first | ~lock)) | (meas_first & ~meas_keep);
      meas_sync  <= meas_first;
      meas_keep  <= meas_sync | (meas_keep & nomb_sync);
    end

  // Lock out MEAS until header S is back off VDD
  // The lock is set from the first edge of a measurement and clears once the
  // synchronised sense reads the VDD switch off after the exit. Ring R keeps
  // running meanwhile, so the lock is always cleared by its own clock.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)
      lock <= 1'b0;
    else
      lock <= meas_first | meas_keep | (lock & ~nomb_sync);

  assign entry  = meas_sync & ~meas_keep;
  assign active = meas_sync;

  // Run ring R while a measurement is requested, runs or is locked out
  // MEAS starts ring R at once, because CLK_REF comes from it. Header S moves
  // only on the synchronised state, so a MEAS pulse that no CLK_REF edge
  // takes leaves header S and ring S alone.
  assign meas_s   = meas_first | meas_keep;
  assign run_r    = meas_req | meas_first | meas_keep | lock;
  assign meas_act = run_r;

  // Decode the S header with break-before-make
  assign str_s_on  = ~meas_s & en  & nomb_s_hi & ~zero_s_hi;
  assign nom_s_on  =  meas_s       & strb_s_hi & ~zero_s_hi;
  assign zero_s_on = ~meas_s & ~en & strb_s_hi &  nomb_s_hi;
  // Ring S stops while its header changes over in either direction. It restarts
  // in measure mode with its outputs, so bank S is released with the ring's tap
  // at 0 V and not at the phase that AC stress left, and in AC stress once the
  // VSTR switch is sensed on.
  assign ring_en_s =  ring_oen | (en & ac & ~meas_s & ~strb_s_hi);

  // Decode the R header with break-before-make
  // Ring R's enable and outputs rise with the request, and their shifters run
  // from VVDD_R, so ring R starts as soon as its header reaches VDD.
  assign nom_r_on  =  run_r & ~zero_r_hi;
  assign zero_r_on = ~run_r &  nomb_r_hi;
  assign ring_en_r =  run_r;

  // Open ring S's outputs
  // Only once both VDD switches are sensed on, so ring S's outputs never
  // carry VSTR into the comparators while its header changes over.
  assign ring_oen  =  meas_s & ~nomb_s_hi & ~nomb_r_hi;

  // Vote over five samples of PC_I
  assign vote = (window[0] + window[1] + window[2] + window[3] + window[4]) >= 3'd3;

  // The window is not cleared outside measure mode. Blanking takes eight
  // samples, so the vote is only read once the window holds fresh ones.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)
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
      // The blanking count stays below eight, so three bits decide it and
      // their wrap clears the counter for the first reading.
      blank_done <= (count[2:0] == 3'(BLANK_CYCLES - 1));
      count      <= {9'd0, count[2:0] + 3'd1};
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
