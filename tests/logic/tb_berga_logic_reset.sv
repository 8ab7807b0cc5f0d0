// BERGA beat logic reset testbench
`timescale 1ns/1ps

module tb_berga_logic_reset;

  logic clk_ref = 1'b0, rst_n = 1'b1, en = 1'b0, meas = 1'b0, ac = 1'b0;
  logic pc_i = 1'b0, pc_q = 1'b0;
  wire  strb_s_hi, nomb_s_hi, zero_s_hi, nomb_r_hi, zero_r_hi;
  logic str_s_on, nom_s_on, zero_s_on, nom_r_on, zero_r_on;
  logic ring_en_s, ring_en_r, ring_oen, meas_act, detect;
  logic [11:0] n;
  logic n_valid, n_ovf;
  logic [14:0] n_sum;
  logic n_done;

  berga_logic dut (.*);

  // Model the header gates
  assign #(3.0, 1.5) strb_s_hi = ~str_s_on;
  assign #(3.0, 1.5) nomb_s_hi = ~nom_s_on;
  assign #(1.5, 3.0) zero_s_hi =  zero_s_on;
  assign #(3.0, 1.5) nomb_r_hi = ~nom_r_on;
  assign #(1.5, 3.0) zero_r_hi =  zero_r_on;

  wire [39:0] outputs_now = {str_s_on, nom_s_on, zero_s_on, nom_r_on, zero_r_on,
                             ring_en_s, ring_en_r, ring_oen, meas_act, detect,
                             n, n_valid, n_ovf, n_sum, n_done};
  logic [39:0] unknown_seen = '0;
  int checks = 0;

  // Record unknown output bits
  task automatic sample(input string label);
    logic [39:0] unknown_now;
    for (int i = 0; i < 40; i++)
      unknown_now[i] = $isunknown(outputs_now[i]);
    unknown_seen |= unknown_now;
    checks++;
    if (unknown_now != '0)
      $display("  unknown outputs %b in %s", unknown_now, label);
  endtask

  task automatic set_mode(input int mode);
    en   = mode != 0;
    meas = mode == 3;
    ac   = mode == 2;
  endtask

  initial begin
    // Assert reset in each mode before any clock
    for (int mode = 0; mode < 4; mode++) begin
      $display("mode %0d, no clock", mode);
      set_mode(mode);
      #1;
      rst_n = 1'b0;
      #40;
      sample($sformatf("mode %0d in reset", mode));
      rst_n = 1'b1;
      #40;
      sample($sformatf("mode %0d after reset", mode));
    end

    // Change modes after reset, still without a clock
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++) begin
        set_mode(from);
        #40;
        set_mode(to);
        #40;
        sample($sformatf("mode %0d from %0d", to, from));
      end

    // Clock a few cycles in measure mode and in reset
    $display("mode 3, clocked");
    set_mode(3);
    repeat (50) begin
      #4 clk_ref = 1'b1;
      #4 clk_ref = 1'b0;
      sample("measure, clocked");
    end
    rst_n = 1'b0;
    #1;
    sample("reset while clocked");
    repeat (5) begin
      #4 clk_ref = 1'b1;
      #4 clk_ref = 1'b0;
      sample("clocked in reset");
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $finish;
  end

endmodule
