`timescale 1ns / 1ps

module lesam_ms_ctrl_tb;

  localparam real ClockPeriod = 500.0;
  localparam int SettleCycles = 80;
  localparam int ReadSegmentSteps = 16;

  // out is {core_en, sense_on, sel, xu, rd, cmp_clk, done, read_done, range, code_applied,
  // code_out, drift, site_out}; sense_on and code_applied pass stress_en and code_in through
  localparam logic [38:0] RegisteredOutputs = {4'hf, 4'h0, 4'hf, 6'h3f, 6'h00, 6'h3f, 7'h7f, 2'h3};
  localparam logic [38:0] ResetOutputs = {4'h0, 4'h0, 4'b0000, 6'h00, 6'h00, 6'h00, 7'h00, 2'h0};

  // inputs start unknown, so the first reset runs with them still unknown
  logic clk = 1'b0, clock_run = 1'b0;
  logic en, rst_n;
  logic trim_start, read_start, stress_en, auto, cmp;
  logic [1:0] site;
  logic [5:0] code_in;
  logic [3:0] core_en, sense_on, sel;
  logic xu, rd, cmp_clk, done, read_done, range;
  logic [5:0] code_applied, code_out;
  logic [6:0] drift;
  logic [1:0] site_out;
  wire [38:0] out = {core_en, sense_on, sel, xu, rd, cmp_clk, done, read_done, range,
                     code_applied, code_out, drift, site_out};

  lesam_ms_ctrl dut (
      .clk,
      .en,
      .rst_n,
      .trim_start,
      .read_start,
      .stress_en,
      .auto,
      .site,
      .cmp,
      .code_in,
      .core_en,
      .sense_on,
      .sel,
      .xu,
      .rd,
      .cmp_clk,
      .done,
      .code_applied,
      .code_out,
      .drift,
      .read_done,
      .range,
      .site_out
  );

  always #(ClockPeriod / 2) if (clock_run) clk = ~clk;

  int passed = 0, failed = 0, unknown_outputs = 0;

  // a planted fault can fail every cycle, so only the first failures are printed
  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      if (failed <= 40) $display("FAIL at %t: %s", $realtime, what);
      if (failed == 40) $display("further failures are counted, not printed");
    end
  endtask

  task automatic check_known(input string where);
    if ($isunknown(out)) begin
      unknown_outputs++;
      $display("UNKNOWN at %t (%s): out = %b", $realtime, where, out);
    end
    check(!$isunknown(out), {"outputs known ", where});
  endtask

  logic [38:0] watched = '0;

  // Icarus gives $isunknown of an expression as 1, so the masked outputs go through a variable
  function automatic bit unknown_under(input logic [38:0] mask);
    logic [38:0] seen;
    seen = out & mask;
    return $isunknown(seen);
  endfunction

  always @(negedge clk)
    if (unknown_under(watched)) begin
      unknown_outputs++;
      failed++;
      if (unknown_outputs <= 10) $display("UNKNOWN at %t: out = %b", $realtime, out);
    end

  // the failure count is the verdict, so only a bench that cannot finish stops with an error
  initial begin
    #(ClockPeriod * 100000);
    $fatal(1, "multi-site logic bench did not finish");
  end

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // reference model of the site register and the settle count
  // The bench moves en, auto and site away from the rising clock edge, so the value at the edge
  // is the one the clock gate's latch holds.
  int model_site = 0, model_counter = 0, model_edges = 0, loads = 0;
  bit model_open = 1'b0;

  always @(negedge rst_n) begin
    model_site = 0;
    model_counter = 0;
    model_open = 1'b0;
    model_edges = 0;
  end

  always @(negedge en) begin
    model_open  = 1'b0;
    model_edges = 0;
  end

  always @(posedge clk)
    if (rst_n === 1'b1 && en === 1'b1) begin
      if (!model_open) begin
        model_site = (auto === 1'b1) ? model_counter : int'(site);
        model_counter = (model_site + 1) % 4;
        model_open = 1'b1;
        loads++;
      end
      model_edges++;
    end

  function automatic logic [3:0] one_hot(input int index);
    return 4'b0001 << index;
  endfunction

  // every output of the site logic against the model, in every cycle
  bit site_watch = 1'b0;
  int site_cycles = 0;

  always @(negedge clk)
    if (site_watch) begin : site_check
      logic [3:0] selected, expected_core, stressed;
      selected = model_open ? one_hot(model_site) : 4'b0;
      expected_core = (en === 1'b1 && rst_n === 1'b1 && model_edges >= SettleCycles) ? selected : 4'b0;
      stressed = {4{stress_en}};
      site_cycles++;
      check(sel === selected && site_out === 2'(model_site),
            $sformatf("site %0d selected, sel %b site_out %0d", model_site, sel, site_out));
      check(core_en === expected_core && sense_on === (expected_core | stressed),
            $sformatf("core_en %b sense_on %b, expected %b and %b", core_en, sense_on, expected_core,
                      expected_core | stressed));
      check((core_en & ~selected) === 4'b0 && (sense_on & ~selected) === (stressed & ~selected),
            $sformatf("unselected sites held: core_en %b sense_on %b, stress_en %b", core_en, sense_on,
                      stress_en));
    end

  // Enables and sel are watched on every change as well, so that a change between clock edges,
  // even one of zero width, is caught.
  realtime last_edge = -1.0;
  always @(posedge clk) last_edge = $realtime;

  int enable_rises = 0;
  for (genvar i = 0; i < 4; i++) begin : enable_watch
    always @(posedge core_en[i])
      if (site_watch) begin
        enable_rises++;
        check($realtime == last_edge && en === 1'b1 && rst_n === 1'b1 && model_site == i
              && model_edges == SettleCycles,
              $sformatf("core_en[%0d] rises only at the end of the settle count on its own site", i));
      end

    always @(negedge core_en[i])
      if (site_watch)
        check(en !== 1'b1 || rst_n !== 1'b1, $sformatf("core_en[%0d] falls only with en or rst_n", i));
  end

  always @(sel)
    if (site_watch)
      check(sel === 4'b0 ? (en !== 1'b1 || rst_n !== 1'b1)
            : ($onehot(sel) && core_en === 4'b0 && $realtime == last_edge && model_edges == 1),
            $sformatf("sel moves to %b only at the first edge of a burst, or to none with en or rst_n low",
                      sel));

  // analog path stand-in, one path per site
  // The reading is VOUT minus VREP in mV of the site that sel picks and rises with the code. The
  // centring unit lowers it by half a step while xu is high, and the reading segment by 16
  // steps while rd is high. No site or an unpowered one reads far positive.
  real site_offset_mv[4] = '{-12.4, 3.2, 17.05, -30.31};
  real step_mv = 1.25;

  function automatic real reading_mv();
    for (int i = 0; i < 4; i++)
      if (sel === one_hot(i) && core_en === one_hot(i))
        return site_offset_mv[i] + (code_applied - 31.5) * step_mv - (xu ? step_mv / 2.0 : 0.0)
            - (rd ? ReadSegmentSteps * step_mv : 0.0);
    return 1.0e3;
  endfunction

  always @(posedge cmp_clk) begin : comparator
    bit decision;
    decision = reading_mv() > 0.0;
    #20 cmp = decision;
  end

  function automatic real residual_mv(input real offset, input int code);
    real error;
    error = offset + (code - 31.5) * step_mv;
    return (error < 0.0) ? -error : error;
  endfunction

  function automatic int nearest_code(input real offset);
    real best, error;
    int code;
    best = 1.0e9;
    code = 0;
    for (int c = 0; c < 64; c++) begin
      error = residual_mv(offset, c);
      if (error < best) begin
        best = error;
        code = c;
      end
    end
    return code;
  endfunction

  function automatic int saturated(input int value);
    return (value > 63) ? 63 : (value < -64) ? -64 : value;
  endfunction

  // bursts
  // EN rises with the clock low, or high with rise_high set, and the site is loaded at the next
  // rising edge either way
  int bursts = 0;

  task automatic begin_burst(input bit use_auto, input int pick, input int expected,
                             input bit rise_high = 1'b0);
    if (rise_high) begin
      @(posedge clk);
      #5;
    end else @(negedge clk);
    auto = use_auto;
    site = 2'(pick);
    en = 1'b1;
    bursts++;
    cycles(1);
    check(site_out === 2'(expected) && sel === one_hot(expected),
          $sformatf("burst %0d (auto %0b, site %0d) on site %0d, site_out %0d", bursts, use_auto, pick,
                    expected, site_out));
  endtask

  task automatic settle(input int expected);
    cycles(SettleCycles - 2);
    check(core_en === 4'b0, "every core_en low before the settle count ends");
    cycles(1);
    check(core_en === one_hot(expected) && sense_on[expected] === 1'b1,
          $sformatf("core_en %b after the settle count on site %0d", core_en, expected));
  endtask

  task automatic end_burst(input int expected);
    en = 1'b0;
    #5;
    check(core_en === 4'b0 && xu === 1'b0 && rd === 1'b0 && done === 1'b0 && read_done === 1'b0,
          "burst cleared when en falls");
    check(site_out === 2'(expected) && sel === 4'b0,
          $sformatf("site %0d kept and every site cut off when en falls, site_out %0d sel %b", expected,
                    site_out, sel));
    cycles(3);
    check(site_out === 2'(expected) && sel === 4'b0,
          $sformatf("site %0d kept and every site cut off between bursts, site_out %0d sel %b", expected,
                    site_out, sel));
  endtask

  task automatic short_burst(input bit use_auto, input int pick, input int expected,
                             input bit rise_high = 1'b0);
    begin_burst(use_auto, pick, expected, rise_high);
    settle(expected);
    cycles(10);
    end_burst(expected);
  endtask

  // trim and reading on the selected site
  task automatic run_search(input int on_site, output int found);
    int count, expected;
    bit done_seen;
    @(negedge clk);
    trim_start = 1'b1;
    count = 0;
    done_seen = 1'b0;
    while (!done_seen && count < 400) begin
      @(posedge clk);
      #1;
      count++;
      done_seen = done;
    end
    trim_start = 1'b0;
    found = code_out;
    expected = nearest_code(site_offset_mv[on_site]);
    check(done_seen && count >= 192 && count <= 194,
          $sformatf("search on site %0d done after %0d cycles", on_site, count));
    check(found == expected && code_applied == code_out,
          $sformatf("site %0d, offset %.3f mV: found %0d, nearest %0d", on_site, site_offset_mv[on_site],
                    found, expected));
  endtask

  task automatic run_reading(input int on_site);
    int count, applied, found, expected;
    bit read_seen, expected_range;
    @(negedge clk);
    applied = code_applied;
    read_start = 1'b1;
    count = 0;
    read_seen = 1'b0;
    while (!read_seen && count < 400) begin
      @(posedge clk);
      #1;
      count++;
      read_seen = read_done;
    end
    read_start = 1'b0;
    found = nearest_code(site_offset_mv[on_site] - ReadSegmentSteps * step_mv);
    expected = saturated(applied + ReadSegmentSteps - found);
    expected_range = found == 0 || found == 63 || expected != applied + ReadSegmentSteps - found;
    check(read_seen && count >= 192 && count <= 194,
          $sformatf("reading on site %0d done after %0d cycles", on_site, count));
    check($signed(drift) == expected && range == expected_range && code_applied == applied,
          $sformatf("site %0d, code %0d: drift %0d range %0b, expected %0d range %0b", on_site, applied,
                    $signed(drift), range, expected, expected_range));
  endtask

  int stored[4];

  initial begin
    $timeformat(-9, 1, " ns", 12);
    #1;

    // reset with every other input still unknown
    rst_n = 1'b0;
    clock_run = 1'b1;
    #10;
    watched = RegisteredOutputs;
    cycles(4);
    check(!unknown_under(RegisteredOutputs) && (out & RegisteredOutputs) == ResetOutputs,
          "registered outputs at reset with unknown inputs");

    en = 1'b0;
    trim_start = 1'b0;
    read_start = 1'b0;
    stress_en = 1'b0;
    auto = 1'b0;
    site = 2'd0;
    cmp = 1'b0;
    code_in = 6'd0;
    #10;
    watched = '1;
    check_known("in reset");
    check(out === ResetOutputs, "site 0, no site joined and every other output low in reset");
    #1000;
    rst_n = 1'b1;
    cycles(3);
    check_known("after reset");
    site_watch = 1'b1;

    // stress with en low
    stress_en = 1'b1;
    #5;
    check(sense_on === 4'hf && core_en === 4'h0, "every sense_on follows stress_en with en low");
    cycles(3);
    stress_en = 1'b0;
    #5;
    check(sense_on === 4'h0, "every sense_on low in stress-free idle");

    // manual sites, half of them with the others stressed
    for (int k = 0; k < 4; k++) begin
      stress_en = k[0];
      short_burst(1'b0, k, k, k[1]);
    end
    stress_en = 1'b0;

    // a trim and a reading on each site, the code from code_in on the second pass
    foreach (site_offset_mv[k]) begin
      begin_burst(1'b0, k, k);
      settle(k);
      run_search(k, stored[k]);
      site_offset_mv[k] += 12.603;
      run_reading(k);
      check($signed(drift) >= 9 && $signed(drift) <= 11,
            $sformatf("site %0d reads its shift, drift %0d", k, $signed(drift)));
      end_burst(k);
    end
    stress_en = 1'b1;
    for (int k = 3; k >= 0; k--) begin
      code_in = 6'(stored[k]);
      begin_burst(1'b0, k, k, 1'b1);
      settle(k);
      check(code_applied == stored[k], "stored code applied");
      run_reading(k);
      end_burst(k);
    end
    stress_en = 1'b0;

    // round robin after reset
    @(negedge clk);
    rst_n = 1'b0;
    #5;
    check(site_out === 2'd0 && sel === 4'b0, "rst_n selects site 0 between bursts");
    cycles(2);
    rst_n = 1'b1;
    cycles(2);
    stress_en = 1'b1;
    for (int k = 0; k < 7; k++) short_burst(1'b1, 3 - k % 4, k % 4, k[0]);

    // auto toggled between bursts
    short_burst(1'b0, 2, 2);
    short_burst(1'b1, 0, 3);
    short_burst(1'b0, 1, 1, 1'b1);
    short_burst(1'b1, 1, 2);
    short_burst(1'b1, 1, 3);
    short_burst(1'b0, 3, 3);
    short_burst(1'b1, 2, 0);
    short_burst(1'b0, 0, 0);
    short_burst(1'b1, 0, 1);
    stress_en = 1'b0;

    // site and auto changed with en high are ignored until the next burst
    begin_burst(1'b0, 1, 1);
    site = 2'd2;
    settle(1);
    site = 2'd3;
    auto = 1'b1;
    code_in = 6'(stored[1]);
    run_reading(1);
    check(site_out === 2'd1 && sel === 4'b0010, "site and auto changed in a burst ignored");
    auto = 1'b0;
    end_burst(1);
    short_burst(1'b0, 3, 3);

    begin_burst(1'b1, 0, 0);
    auto = 1'b0;
    site = 2'd2;
    settle(0);
    end_burst(0);
    short_burst(1'b1, 2, 1);

    // site taken at the first clock edge, not when en rises
    @(posedge clk);
    #5;
    auto = 1'b0;
    site = 2'd1;
    en = 1'b1;
    bursts++;
    #100;
    site = 2'd3;
    cycles(1);
    check(site_out === 2'd3 && sel === 4'b1000, "site loaded at the first edge after en rises");
    site = 2'd0;
    settle(3);
    end_burst(3);

    // en low in the middle of a search, auto high
    begin_burst(1'b1, 0, 0);
    settle(0);
    @(negedge clk);
    trim_start = 1'b1;
    cycles(70);
    check(xu === 1'b1 && core_en === 4'b0001, "search running on site 0 before en low");
    end_burst(0);
    trim_start = 1'b0;
    cycles(20);
    check(site_out === 2'd0 && sel === 4'b0, "site 0 kept after the aborted search");
    short_burst(1'b1, 0, 1);

    // en low in the middle of a reading, auto low
    code_in = 6'(stored[3]);
    begin_burst(1'b0, 3, 3);
    settle(3);
    @(negedge clk);
    read_start = 1'b1;
    cycles(100);
    check(xu === 1'b1 && rd === 1'b1 && core_en === 4'b1000, "reading running on site 3 before en low");
    end_burst(3);
    read_start = 1'b0;
    cycles(20);
    check(site_out === 2'd3 && sel === 4'b0, "site 3 kept after the aborted reading");
    short_burst(1'b1, 0, 0, 1'b1);

    // reset in the middle of a burst, en held high through it
    begin_burst(1'b1, 0, 1);
    settle(1);
    stress_en = 1'b1;
    @(negedge clk);
    trim_start = 1'b1;
    cycles(50);
    #100;
    rst_n = 1'b0;
    #5;
    check(site_out === 2'd0 && sel === 4'b0 && core_en === 4'b0 && sense_on === 4'hf && xu === 1'b0,
          "rst_n in a burst selects site 0, cuts every site off and turns every core off");
    check_known("in reset mid burst");
    trim_start = 1'b0;
    cycles(3);
    #100;
    rst_n = 1'b1;
    bursts++;
    cycles(1);
    check(site_out === 2'd0 && sel === 4'b0001, "burst after reset on the counter's site 0");
    settle(0);
    end_burst(0);
    short_burst(1'b1, 3, 1);

    // reset in a manual burst with en low after it
    begin_burst(1'b0, 2, 2);
    cycles(30);
    #100;
    rst_n = 1'b0;
    #5;
    check(site_out === 2'd0 && sel === 4'b0 && core_en === 4'b0, "rst_n in a manual burst selects site 0");
    en = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    cycles(2);
    short_burst(1'b1, 3, 0);
    stress_en = 1'b0;

    // clock stopped, en low acts alone
    begin_burst(1'b0, 3, 3);
    settle(3);
    cycles(5);
    @(negedge clk);
    clock_run = 1'b0;
    #2000;
    en = 1'b0;
    #5;
    check(core_en === 4'b0 && site_out === 2'd3 && sel === 4'b0,
          "en low with the clock stopped turns the core off, cuts site 3 off and keeps it");
    stress_en = 1'b1;
    #5;
    check(sense_on === 4'hf, "every site stressed with the clock stopped");
    check_known("clock stopped");
    site = 2'd1;
    auto = 1'b1;
    #2000;
    auto = 1'b0;
    en = 1'b1;
    #2000;
    check(site_out === 2'd3 && sel === 4'b0 && core_en === 4'b0, "no site loaded without a clock edge");
    bursts++;
    clock_run = 1'b1;
    cycles(1);
    check(site_out === 2'd1 && sel === 4'b0010, "site loaded at the first edge after the clock restarts");
    settle(1);
    end_burst(1);
    @(negedge clk);
    clock_run = 1'b0;
    #5000;
    check(site_out === 2'd1 && sel === 4'b0 && core_en === 4'b0 && sense_on === 4'hf,
          "site 1 held in stress with the clock stopped");
    clock_run = 1'b1;
    cycles(3);
    short_burst(1'b1, 0, 2);
    stress_en = 1'b0;
    cycles(3);

    site_watch = 1'b0;
    check(loads == bursts, $sformatf("%0d site loads for %0d bursts", loads, bursts));
    check(enable_rises == bursts - 1,
          $sformatf("%0d core_en rises for %0d bursts, one reset before its settle count ended",
                    enable_rises, bursts));
    check_known("end");

    $display("bursts = %0d", bursts);
    $display("site_cycles = %0d", site_cycles);
    $display("checks = %0d", passed + failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
