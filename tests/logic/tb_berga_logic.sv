// BERGA beat logic testbench
`timescale 1ns/1ps

module tb_berga_logic;

  // Ring and comparator figures
  real t_ref   = 7.843;   // ring R at 127.5 MHz
  real n_true  = 32.3;
  real t_s;
  real t_cmp   = 2.35;    // delay chain and decision, 0.3 T_ref
  real t_noise = 0.12;    // random decisions this close to a ring S edge, one sample a beat edge at N = 32
  real start_r = 4.0;
  real start_s = 4.0;
  real runt_delay = 1.0;
  integer seed = 11;

  // Stimulus state
  int  pc_mode = 0;       // 0 beat, 1 stuck high, 2 stuck low
  bit  runt_on_stop = 0;
  bit  slow = 0;
  bit  reset_done = 0;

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
  // Turn-off is slower than turn-on, the harder order for break-before-make.
  // The delays are inertial, so a request shorter than the delay never
  // reaches the gate.
  wire strb_fast, nomb_s_fast, zero_s_fast, nomb_r_fast, zero_r_fast;
  wire strb_slow, nomb_s_slow, zero_s_slow, nomb_r_slow, zero_r_slow;

  assign #(3.0, 1.5)  strb_fast   = ~str_s_on;
  assign #(3.0, 1.5)  nomb_s_fast = ~nom_s_on;
  assign #(1.5, 3.0)  zero_s_fast =  zero_s_on;
  assign #(3.0, 1.5)  nomb_r_fast = ~nom_r_on;
  assign #(1.5, 3.0)  zero_r_fast =  zero_r_on;

  assign #(30.0, 12.0) strb_slow   = ~str_s_on;
  assign #(30.0, 12.0) nomb_s_slow = ~nom_s_on;
  assign #(12.0, 30.0) zero_s_slow =  zero_s_on;
  assign #(30.0, 12.0) nomb_r_slow = ~nom_r_on;
  assign #(12.0, 30.0) zero_r_slow =  zero_r_on;

  assign strb_s_hi = slow ? strb_slow   : strb_fast;
  assign nomb_s_hi = slow ? nomb_s_slow : nomb_s_fast;
  assign zero_s_hi = slow ? zero_s_slow : zero_s_fast;
  assign nomb_r_hi = slow ? nomb_r_slow : nomb_r_fast;
  assign zero_r_hi = slow ? zero_r_slow : zero_r_fast;

  // Power the rings from their headers
  wire ring_r_runs = (ring_en_r === 1'b1) && (nomb_r_hi === 1'b0) && (zero_r_hi === 1'b0);
  wire ring_s_runs = (ring_en_s === 1'b1) && (zero_s_hi === 1'b0)
                     && ((nomb_s_hi === 1'b0) || (strb_s_hi === 1'b0));

  // Run ring R as CLK_REF
  // A stopping ring finishes its cycle, and can then leave a runt pulse.
  always begin
    clk_ref = 1'b0;
    wait (ring_r_runs);
    #(start_r);
    while (ring_r_runs) begin
      clk_ref = 1'b1;
      #(t_ref / 2.0);
      clk_ref = 1'b0;
      #(t_ref / 2.0);
    end
    if (runt_on_stop) begin
      #(runt_delay);
      clk_ref = 1'b1;
      #0.05;
      clk_ref = 1'b0;
    end
  end

  // Start ring S
  real t_s0 = 0.0;
  always @(posedge ring_s_runs) t_s0 = $realtime + start_s;

  function automatic bit ring_s_level(real t);
    real phase, edge_distance;
    if (!ring_s_runs || t < t_s0) return 1'b0;
    phase = (t - t_s0) / t_s;
    phase = phase - $floor(phase);
    edge_distance = phase;
    if ((phase - 0.5) * (phase - 0.5) < edge_distance * edge_distance)
      edge_distance = phase > 0.5 ? phase - 0.5 : 0.5 - phase;
    if (1.0 - phase < edge_distance)
      edge_distance = 1.0 - phase;
    if (edge_distance * t_s < t_noise) return $random(seed) & 1;
    return phase < 0.5;
  endfunction

  // Compare on the delayed clock
  // The latch is held reset while meas_act is low, as in the comparator.
  logic clkd = 1'b0;
  always @(clk_ref) clkd <= #(t_cmp) clk_ref;

  always @(posedge clkd or negedge meas_act)
    if (meas_act !== 1'b1)
      pc_i <= 1'b0;
    else if (pc_mode == 1)
      pc_i <= 1'b1;
    else if (pc_mode == 2)
      pc_i <= 1'b0;
    else
      pc_i <= ring_s_level($realtime);

  // Count failures
  int failures = 0;
  int case_failures = 0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      case_failures++;
      $display("  FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  task automatic begin_case(input string name);
    case_failures = 0;
    $display("case %s", name);
  endtask

  task automatic end_case(input string name);
    $display("case %s done, %0d failed checks", name, case_failures);
  endtask

  // Record readings
  int readings[$];
  int cycle = 0;
  bit detect_prev = 1'b0;
  always @(posedge clk_ref) cycle++;

  always @(negedge clk_ref) begin
    if (detect === 1'b1) begin
      readings.push_back(n);
      check(detect_prev !== 1'b1, "DETECT longer than one cycle");
    end
    detect_prev = detect;
  end

  // Watch for unknown outputs
  logic [39:0] unknown_seen = '0;
  wire  [39:0] outputs_now = {str_s_on, nom_s_on, zero_s_on, nom_r_on, zero_r_on,
                              ring_en_s, ring_en_r, ring_oen, meas_act, detect,
                              n, n_valid, n_ovf, n_sum, n_done};

  always @(outputs_now or posedge clk_ref or posedge reset_done)
    if (reset_done)
      for (int i = 0; i < 40; i++)
        if ($isunknown(outputs_now[i]))
          unknown_seen[i] = 1'b1;

  // Watch break-before-make
  always @(strb_s_hi or nomb_s_hi or zero_s_hi)
    if (reset_done)
      check((strb_s_hi === 1'b0) + (nomb_s_hi === 1'b0) + (zero_s_hi === 1'b1) <= 1,
            "two switches of header S on");

  always @(nomb_r_hi or zero_r_hi)
    if (reset_done)
      check(!((nomb_r_hi === 1'b0) && (zero_r_hi === 1'b1)), "two switches of header R on");

  // Watch the ring outputs
  // Ring S's outputs open only on VDD, never while its header still holds VSTR.
  always @(ring_oen or nomb_s_hi or nomb_r_hi) begin
    #0.001;
    if (reset_done)
      check(ring_oen !== 1'b1 || (nomb_s_hi === 1'b0 && nomb_r_hi === 1'b0 && meas_act === 1'b1),
            "ring outputs open before both VDD switches are on");
  end

  // Grants may cross within one time step of the zero-delay model, so they
  // are judged 1 ps after each change.
  always @(str_s_on or nom_s_on or zero_s_on or nom_r_on or zero_r_on) begin
    #0.001;
    if (reset_done) begin
      check((str_s_on === 1'b1) + (nom_s_on === 1'b1) + (zero_s_on === 1'b1) <= 1,
            "two grants of header S at once");
      check(!((nom_r_on === 1'b1) && (zero_r_on === 1'b1)), "two grants of header R at once");
    end
  end

  // Note a stop of ring S during a change-over to VDD
  bit s_stopped = 1'b0;
  always @(ring_en_s or meas_act or ring_oen)
    if (meas_act === 1'b1 && ring_oen !== 1'b1 && ring_en_s === 1'b0)
      s_stopped = 1'b1;

  // Watch ring S stop before each opening of the ring outputs
  // Between two openings RING_EN_S must fall, and header S's VDD switch must be
  // sensed off, so that a new measurement starts only from a finished change-over.
  realtime s_fall = 0.0, s_rise = 0.0, oen_rise = -1.0;
  bit header_back = 1'b1;
  int oen_rises = 0;

  always @(ring_en_s)
    if (ring_en_s === 1'b0)
      s_fall = $realtime;
    else if (ring_en_s === 1'b1)
      s_rise = $realtime;

  always @(nomb_s_hi)
    if (nomb_s_hi === 1'b1)
      header_back = 1'b1;

  always @(posedge ring_oen) begin
    realtime now;
    now = $realtime;
    #0.001;
    if (reset_done) begin
      oen_rises++;
      check(s_fall > oen_rise && s_fall < now && (s_rise < s_fall || s_rise >= now),
            "ring S not stopped before the ring outputs opened");
      check(header_back, "ring outputs opened again before header S's VDD switch was sensed off");
    end
    oen_rise = now;
    header_back = 1'b0;
  end

  // Wait in reference periods
  // Waits count T_ref in simulated time, because CLK_REF stops outside measure mode.
  task automatic wait_refs(input real count);
    #(count * t_ref);
  endtask

  task automatic wait_readings(input int target, input int limit);
    for (int i = 0; i < limit && readings.size() < target; i++)
      wait_refs(1.0);
  endtask

  // Set a mode
  task automatic set_mode(input bit en_value, input bit meas_value, input bit ac_value);
    en = en_value;
    meas = meas_value;
    ac = ac_value;
  endtask

  // Check one reading against the ring ratio
  function automatic bit reading_ok(input int value);
    return value >= $floor(n_true) - 1 && value <= $ceil(n_true) + 1;
  endfunction

  task automatic set_ratio(input real ratio);
    n_true = ratio;
    t_s = t_ref * ratio / (ratio + 1.0);
  endtask

  // Measure and check readings
  task automatic measure(input int count, input string label);
    int first;
    first = readings.size();
    meas = 1'b1;
    wait_readings(first + count, 40 + (count + 2) * ($rtoi(n_true) + 2));
    check(readings.size() >= first + count, {label, ": readings missing"});
    for (int i = first; i < readings.size(); i++)
      check(reading_ok(readings[i]), $sformatf("%s: reading %0d is %0d against %0.2f", label, i - first, readings[i], n_true));
  endtask

  // Leave measure mode
  task automatic leave(input string label);
    int held;
    meas = 1'b0;
    for (int i = 0; i < 24 && meas_act !== 1'b0; i++)
      wait_refs(1.0);
    check(meas_act === 1'b0, {label, ": meas_act stays high"});
    held = n;
    wait_refs(4.0);
    check(n == held, {label, ": N changed after the exit"});
    if (readings.size() > 0 && n_ovf !== 1'b1)
      check(n == readings[readings.size() - 1], {label, ": N differs from the last reading"});
  endtask

  // Settle in a mode and check the decoder
  task automatic check_mode(input bit en_value, input bit meas_value, input bit ac_value, input string label);
    if (!en_value) begin
      check(zero_s_on === 1'b1 && str_s_on === 1'b0 && nom_s_on === 1'b0, {label, ": header S not at 0 V"});
      check(zero_r_on === 1'b1 && nom_r_on === 1'b0, {label, ": header R not at 0 V"});
      check(ring_en_s === 1'b0 && ring_en_r === 1'b0 && meas_act === 1'b0, {label, ": rings enabled"});
    end else if (meas_value) begin
      check(nom_s_on === 1'b1 && str_s_on === 1'b0 && zero_s_on === 1'b0, {label, ": header S not on VDD"});
      check(nom_r_on === 1'b1 && zero_r_on === 1'b0, {label, ": header R not on VDD"});
      check(ring_en_s === 1'b1 && ring_en_r === 1'b1 && meas_act === 1'b1, {label, ": rings not enabled"});
      check(nomb_s_hi === 1'b0 && nomb_r_hi === 1'b0, {label, ": VDD switches not on"});
    end else begin
      check(str_s_on === 1'b1 && nom_s_on === 1'b0 && zero_s_on === 1'b0, {label, ": header S not on VSTR"});
      check(zero_r_on === 1'b1 && nom_r_on === 1'b0, {label, ": header R not at 0 V"});
      check(ring_en_s === ac_value && ring_en_r === 1'b0 && meas_act === 1'b0, {label, ": ring enables wrong"});
      check(strb_s_hi === 1'b0 && zero_r_hi === 1'b1, {label, ": stress switches not on"});
    end
  endtask

  // Run the cases
  real sum_ratios[3] = '{20.4, 32.3, 47.6};
  bit  mode_en[4]   = '{1'b0, 1'b1, 1'b1, 1'b1};
  bit  mode_meas[4] = '{1'b0, 1'b0, 1'b0, 1'b1};
  bit  mode_ac[4]   = '{1'b0, 1'b0, 1'b1, 1'b0};
  int  first, held_sum, sum8;
  real meas_gaps[$];

  initial begin
    set_ratio(32.3);

    // Reset in Off mode
    $display("case reset");
    set_mode(0, 0, 0);
    #1;
    rst_n = 1'b0;
    #50;
    rst_n = 1'b1;
    #50;
    reset_done = 1'b1;
    check_mode(0, 0, 0, "reset");

    // Enter at many start phases
    begin_case("entry_phases");
    set_mode(1, 0, 0);
    wait_refs(20.0);
    for (int k = 0; k < 16; k++) begin
      start_s = 4.0 + t_s * k / 16.0;
      start_r = 4.0 + 0.37 * k;
      ac = k % 2;
      wait_refs(10.0);
      measure(3, $sformatf("phase %0d", k));
      leave($sformatf("phase %0d", k));
      wait_refs(10.0);
    end
    start_r = 4.0;
    start_s = 4.0;
    ac = 1'b0;
    end_case("entry_phases");

    // Measure two and three times in a row
    begin_case("back_to_back");
    for (int run = 0; run < 3; run++) begin
      start_s = 4.0 + 1.9 * run;
      measure(2, $sformatf("run %0d", run));
      leave($sformatf("run %0d", run));
      wait_refs(2.0 + run);
    end
    for (int run = 0; run < 2; run++) begin
      start_s = 5.3 + 2.7 * run;
      measure(2, $sformatf("pair %0d", run));
      leave($sformatf("pair %0d", run));
    end
    end_case("back_to_back");

    // Leave at every phase of the sequence
    // Each exit is followed by a full measurement, which must see a fresh entry.
    begin_case("exit_phases");
    for (int k = 0; k < 8 + 3 * 34; k++) begin
      runt_on_stop = k % 2;
      runt_delay = 0.3 + 0.11 * (k % 7);
      start_s = 4.0 + t_s * (k % 13) / 13.0;
      meas = 1'b1;
      wait_refs(0.5 + k + 0.29 * (k % 5));
      leave($sformatf("exit at %0d", k));
      wait_refs(3.0);
      start_s = 6.1 + t_s * (k % 11) / 11.0;
      measure(2, $sformatf("after exit at %0d", k));
      leave($sformatf("after exit at %0d", k));
      if (k % 20 == 0)
        $display("  exit at %0d of %0d", k, 8 + 3 * 34);
    end
    runt_on_stop = 1'b0;
    end_case("exit_phases");

    // Stop the beat
    begin_case("stopped_beat");
    measure(2, "before stuck high");
    leave("before stuck high");
    pc_mode = 1;
    meas = 1'b1;
    wait_refs(12.0);
    check(n_valid === 1'b0, "stuck high: old N still valid after entry");
    wait_refs(8.0 + 4095.0 - 20.0);
    check(n_valid === 1'b0, "stuck high: reading before the overflow");
    wait_refs(40.0);
    check(n_valid === 1'b1 && n_ovf === 1'b1 && n == 12'hfff, "stuck high: no overflow reading");
    leave("stuck high");
    pc_mode = 2;
    meas = 1'b1;
    wait_refs(12.0);
    check(n_valid === 1'b0 && n_ovf === 1'b0, "stuck low: flags kept from the last run");
    wait_refs(8.0 + 4095.0 + 10.0);
    check(n_valid === 1'b1 && n_ovf === 1'b1 && n == 12'hfff, "stuck low: no overflow reading");
    wait_refs(4095.0 + 10.0);
    check(n_valid === 1'b1 && n_ovf === 1'b1 && n == 12'hfff, "stuck low: no second overflow reading");
    check(n_done === 1'b0 && n_sum == 15'd0, "stuck low: overflow readings before any edge in the sum");
    leave("stuck low");
    pc_mode = 0;
    first = readings.size();
    measure(2, "after stuck low");
    check(n_ovf === 1'b0, "overflow flag kept into a good run");
    pc_mode = 2;
    wait_refs(4095.0 + 2.0 * n_true + 20.0);
    check(n_ovf === 1'b1 && n == 12'hfff && readings.size() == first + 2, "beat lost in a run: no overflow reading");
    pc_mode = 0;
    wait_readings(first + 7, 12 * ($rtoi(n_true) + 2));
    wait_refs(2.0);
    sum8 = 4095;
    for (int i = first; i < first + 7 && i < readings.size(); i++)
      sum8 += readings[i];
    check(n_done === 1'b1 && n_sum == sum8, $sformatf("beat lost in a run: N_SUM %0d against %0d", n_sum, sum8));
    check(n_ovf === 1'b1, "beat lost in a run: N_OVF cleared before the next entry");
    leave("beat resumed");
    end_case("stopped_beat");

    // Sum eight readings
    begin_case("sum_of_eight");
    foreach (sum_ratios[r]) begin
      set_ratio(sum_ratios[r]);
      first = readings.size();
      meas = 1'b1;
      wait_refs(12.0);
      check(n_done === 1'b0 && n_sum == 15'd0, $sformatf("ratio %0.1f: sum not cleared at entry", n_true));
      for (int i = 0; i < 40 + 11 * ($rtoi(n_true) + 2) && n_done !== 1'b1; i++)
        wait_refs(1.0);
      check(n_done === 1'b1, $sformatf("ratio %0.1f: N_DONE never raised", n_true));
      sum8 = 0;
      for (int i = first; i < first + 8 && i < readings.size(); i++)
        sum8 += readings[i];
      check(n_sum == sum8, $sformatf("ratio %0.1f: N_SUM %0d against readings %0d", n_true, n_sum, sum8));
      check(n_sum >= 8.0 * n_true - 3.0 && n_sum <= 8.0 * n_true + 3.0,
            $sformatf("ratio %0.1f: N_SUM %0d against %0.1f", n_true, n_sum, 8.0 * n_true));
      held_sum = n_sum;
      wait_readings(readings.size() + 4, 6 * ($rtoi(n_true) + 2));
      check(n_sum == held_sum && n_done === 1'b1, $sformatf("ratio %0.1f: N_SUM moved after N_DONE", n_true));
      leave($sformatf("ratio %0.1f", n_true));
      wait_refs(5.0);
      check(n_sum == held_sum && n_done === 1'b1, $sformatf("ratio %0.1f: N_SUM lost at the exit", n_true));
    end
    set_ratio(32.3);
    end_case("sum_of_eight");

    // Enter measure mode from AC stress
    // Ring S must stop while its header changes over, so that bank S opens with the ring stopped.
    begin_case("ring_s_stop");
    for (int pass = 0; pass < 2; pass++) begin
      slow = pass;
      set_mode(1, 0, 1);
      wait_refs(40.0);
      check_mode(1, 0, 1, "AC stress");
      s_stopped = 1'b0;
      set_mode(1, 1, 1);
      for (int i = 0; i < 100 && ring_oen !== 1'b1; i++)
        wait_refs(1.0);
      check(s_stopped, $sformatf("ring S ran through the change-over, %s gates", slow ? "slow" : "fast"));
      wait_refs(40.0);
      check_mode(1, 1, 1, "measure from AC stress");
      set_mode(1, 0, 1);
      wait_refs(40.0);
    end
    slow = 1'b0;
    set_mode(1, 0, 0);
    wait_refs(40.0);
    end_case("ring_s_stop");

    // Raise MEAS again at every gap after an exit, and pulse it for 5 ns
    // Each new measurement must wait for header S to be back off VDD, so ring S
    // stops at every change-over, and must then give a valid reading.
    begin_case("meas_gaps");
    for (int gap = 0; gap <= 200; gap += (gap < 60 ? 1 : 10))
      meas_gaps.push_back(gap);
    for (int pass = 0; pass < 4; pass++) begin
      slow = pass / 2;
      set_mode(1, 0, pass % 2);
      wait_refs(40.0);
      foreach (meas_gaps[g]) begin
        start_s = 4.0 + t_s * (g % 7) / 7.0;
        measure(2, $sformatf("before gap %0.0f ns", meas_gaps[g]));
        meas = 1'b0;
        #(meas_gaps[g]);
        if (pass >= 2) begin
          meas = 1'b1;
          #5.0;
          meas = 1'b0;
          wait_refs(40.0);
          check_mode(1, 0, ac, $sformatf("after a 5 ns pulse %0.0f ns after the exit", meas_gaps[g]));
        end
        first = readings.size();
        measure(2, $sformatf("after gap %0.0f ns", meas_gaps[g]));
        check(n_valid === 1'b1, $sformatf("after gap %0.0f ns: N_VALID low", meas_gaps[g]));
        leave($sformatf("after gap %0.0f ns", meas_gaps[g]));
      end
      wait_refs(20.0);
      meas = 1'b1;
      #5.0;
      meas = 1'b0;
      wait_refs(40.0);
      check_mode(1, 0, ac, "after a 5 ns pulse from stress");
      measure(2, "after a 5 ns pulse from stress");
      check(n_valid === 1'b1, "after a 5 ns pulse from stress: N_VALID low");
      leave("after a 5 ns pulse from stress");
      $display("  pass %0d done, %s gates, %s stress, %0d openings of the ring outputs so far", pass,
               slow ? "slow" : "fast", ac ? "AC" : "DC", oen_rises);
    end
    slow = 1'b0;
    set_mode(1, 0, 0);
    wait_refs(40.0);
    end_case("meas_gaps");

    // Switch modes with slow gates
    begin_case("break_before_make");
    for (int pass = 0; pass < 2; pass++) begin
      slow = pass;
      wait_refs(20.0);
      for (int from = 0; from < 4; from++)
        for (int to = 0; to < 4; to++)
          if (from != to) begin
            set_mode(mode_en[from], mode_meas[from], mode_ac[from]);
            wait_refs(40.0);
            check_mode(mode_en[from], mode_meas[from], mode_ac[from], $sformatf("mode %0d", from));
            set_mode(mode_en[to], mode_meas[to], mode_ac[to]);
            wait_refs(40.0);
            check_mode(mode_en[to], mode_meas[to], mode_ac[to], $sformatf("mode %0d from %0d", to, from));
          end
      for (int i = 0; i < 300; i++) begin
        int pick;
        pick = $unsigned($random(seed)) % 4;
        set_mode(mode_en[pick], mode_meas[pick], mode_ac[pick]);
        #(0.2 + ($unsigned($random(seed)) % 400) / 10.0);
      end
      set_mode(1, 0, 0);
      wait_refs(40.0);
      check_mode(1, 0, 0, "after toggling");
      $display("  %s gates done", slow ? "slow" : "fast");
    end
    slow = 1'b0;
    end_case("break_before_make");

    // Measure after the toggling
    begin_case("final_measure");
    wait_refs(10.0);
    measure(2, "final");
    leave("final");
    end_case("final_measure");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $finish;
  end

endmodule
