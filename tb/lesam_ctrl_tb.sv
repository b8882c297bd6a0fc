`timescale 1ns / 1ps

module lesam_ctrl_tb;

  localparam real ClockPeriod = 500.0;
  localparam int StepCycles = 32;
  localparam int StrobeCycle = 30;
  localparam int ReadSegmentSteps = 16;
  localparam logic [26:0] RegisteredOutputs = 27'b1_0111111_000000_111111_1111111;

  // inputs start unknown, so the first reset runs with them still unknown
  logic clk = 1'b0, clock_run = 1'b0;
  logic en, rst_n;
  logic trim_start, read_start, stress_en, cmp;
  logic [5:0] code_in;
  logic core_en, sense_on, xu, rd, cmp_clk, done, read_done, range;
  logic [5:0] code_applied, code_out;
  logic [6:0] drift;
  wire [26:0] out = {core_en, sense_on, xu, rd, cmp_clk, done, read_done, range,
                     code_applied, code_out, drift};

  lesam_ctrl dut (
      .clk,
      .en,
      .rst_n,
      .trim_start,
      .read_start,
      .stress_en,
      .cmp,
      .code_in,
      .core_en,
      .sense_on,
      .xu,
      .rd,
      .cmp_clk,
      .done,
      .code_applied,
      .code_out,
      .drift,
      .read_done,
      .range
  );

  always #(ClockPeriod / 2) if (clock_run) clk = ~clk;

  int passed = 0, failed = 0, unknown_outputs = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  task automatic check_known(input string where);
    if ($isunknown(out)) begin
      unknown_outputs++;
      $display("UNKNOWN at %t (%s): out = %b", $realtime, where, out);
    end
    check(!$isunknown(out), {"outputs known ", where});
  endtask

  // Outputs are sampled for unknown bits in every cycle. code_applied and sense_on pass code_in
  // and stress_en through, so they are watched only once those inputs are driven.
  logic [26:0] watched = '0;

  // Icarus gives $isunknown of an expression as 1, so the masked outputs go through a variable
  function automatic bit unknown_under(input logic [26:0] mask);
    logic [26:0] seen;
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
    #(ClockPeriod * 400000);
    $fatal(1, "logic bench did not finish");
  end

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // analog path stand-in
  // The reading is VOUT minus VREP in mV and rises with the code. While xu is high the centring
  // unit sinks one extra unit on the sense side, which lowers the reading by half a step, and
  // while rd is high the reading segment lowers it by 16 steps.
  real offset_mv = 0.0;
  real step_mv = 1.25;
  real reading_mv;
  always @*
    reading_mv = offset_mv + (code_applied - 31.5) * step_mv - (xu ? step_mv / 2.0 : 0.0)
        - (rd ? ReadSegmentSteps * step_mv : 0.0);

  // StrongARM with its own offset, latched on the strobe. Inside the band a decision goes
  // the wrong way, every time or at random, as metastability or noise would give.
  real comparator_offset_mv = 0.0;
  real band_mv = 0.0;
  bit random_wrong = 1'b0;
  int decision_seed = 29;
  int wrong_decisions = 0;

  always @(posedge cmp_clk) begin : comparator
    real input_mv;
    bit decision;
    input_mv = reading_mv + comparator_offset_mv;
    decision = input_mv > 0.0;
    if (input_mv > -band_mv && input_mv < band_mv)
      if (!random_wrong || $dist_uniform(decision_seed, 0, 1) == 1) begin
        decision = !decision;
        wrong_decisions++;
      end
    #20 cmp = decision;
  end

  // strobe and trial-bit bookkeeping
  int strobes = 0, strobe_cycles = 0, strobes_outside = 0;
  always @(posedge cmp_clk) begin
    strobes++;
    if (!xu) strobes_outside++;
  end
  always @(posedge clk) if (cmp_clk) strobe_cycles++;

  // rd only ever inside a search
  int rd_cycles = 0, rd_outside = 0;
  always @(posedge clk) if (rd) rd_cycles++;
  always @(negedge clk)
    if (rd === 1'b1 && xu !== 1'b1) begin
      rd_outside++;
      failed++;
      if (rd_outside <= 10) $display("FAIL at %t: rd high with xu low", $realtime);
    end

  // residuals are of the path offset plus the comparator offset, which the search nulls together
  function automatic real residual_mv(input real offset, input int code);
    real error;
    error = offset + (code - 31.5) * step_mv;
    return (error < 0.0) ? -error : error;
  endfunction

  // exact ties may go either way
  function automatic bit is_nearest(input real offset, input int code);
    return residual_mv(offset, code) <= residual_mv(offset, nearest_code(offset)) + 1.0e-9;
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

  // A decision goes wrong only inside the band, so every kept trial read below +band and every
  // cleared trial above -band. The found code was itself the last kept trial and the code above
  // it a cleared one, so its residual lies within band plus half a step on either side (code 63
  // has no lower bound, code 0 no upper). With no band this is the nearest code.
  function automatic bit within_search_bound(input real offset, input int code);
    real error;
    error = offset + (code - 31.5) * step_mv;
    return (code == 0 || error - step_mv / 2.0 <= band_mv + 1.0e-9)
        && (code == 63 || error + step_mv / 2.0 > -band_mv - 1.0e-9);
  endfunction

  task automatic enable_and_settle();
    en = 1'b1;
    cycles(80);
    check(core_en === 1'b1, "core_en after settle");
  endtask

  task automatic run_search(input real offset, output int found, output int search_cycles);
    int start_strobes, start_strobe_cycles, count;
    bit done_seen, order_ok, strobe_last, reading_quiet;
    logic [8:0] read_outputs;
    offset_mv = offset;
    read_outputs = {read_done, range, drift};
    reading_quiet = 1'b1;
    start_strobes = strobes;
    start_strobe_cycles = strobe_cycles;
    @(negedge clk);
    trim_start = 1'b1;
    count = 0;
    done_seen = 1'b0;
    order_ok = 1'b1;
    strobe_last = 1'b0;
    while (!done_seen && count < 400) begin
      @(posedge clk);
      #1;
      count++;
      if (done) done_seen = 1'b1;
      else if (count > 1 && !xu) order_ok = 1'b0;
      if (rd !== 1'b0 || {read_done, range, drift} !== read_outputs) reading_quiet = 1'b0;

      // strobe in cycle 30, after the ladder has settled and a cycle before the code moves
      if (cmp_clk && !strobe_last)
        check((count - 1) % StepCycles == StrobeCycle,
              $sformatf("strobe in cycle %0d of its step", (count - 1) % StepCycles));
      strobe_last = cmp_clk;
    end
    trim_start = 1'b0;
    check(reading_quiet, "rd low and reading outputs held through a trim");
    found = code_out;
    search_cycles = count;
    check(done_seen, "done after search");
    check(order_ok, "xu high through the search");
    check(strobes - start_strobes == 6, "six strobes");
    check(strobe_cycles - start_strobe_cycles == 6, "each strobe one cycle long");
    check(xu === 1'b0 && cmp_clk === 1'b0, "xu and cmp_clk low after done");
    check(code_applied == code_out, "found code applied");
  endtask

  int moved_codes = 0;

  task automatic trim_case(input real offset);
    int found, search_cycles, expected;
    real target;
    target = offset + comparator_offset_mv;
    enable_and_settle();
    run_search(offset, found, search_cycles);
    expected = nearest_code(target);
    if (band_mv == 0.0)
      check(is_nearest(target, found),
            $sformatf("offset %.3f mV, comparator %.3f mV, step %.3f mV: found %0d, nearest %0d",
                      offset, comparator_offset_mv, step_mv, found, expected));
    else
      check(within_search_bound(target, found),
            $sformatf("offset %.3f mV, comparator %.3f mV, band %.3f mV: found %0d outside the bound, nearest %0d",
                      offset, comparator_offset_mv, band_mv, found, expected));
    if (found != expected) moved_codes++;
    trim_start = 1'b0;
    en = 1'b0;
    cycles(2);
  endtask

  // readings
  function automatic int saturated(input int value);
    return (value > 63) ? 63 : (value < -64) ? -64 : value;
  endfunction

  // with the segment in, the search nulls the offset less 16 steps
  function automatic int reading_found(input real offset);
    return nearest_code(offset + comparator_offset_mv - ReadSegmentSteps * step_mv);
  endfunction

  // path offset that puts the reading's found code on a given code, 3 uV off the tie
  function automatic real offset_for_found(input int code);
    return (ReadSegmentSteps + 31.5 - code) * step_mv + 0.003 - comparator_offset_mv;
  endfunction

  task automatic run_reading(input real offset, output int drift_read, output bit range_read);
    int start_strobes, start_strobe_cycles, count, applied;
    bit read_seen, order_ok, trim_quiet, strobe_last, done_before;
    logic [5:0] code_before;
    offset_mv = offset;
    start_strobes = strobes;
    start_strobe_cycles = strobe_cycles;
    @(negedge clk);
    applied = code_applied;
    done_before = done;
    code_before = code_out;
    read_start = 1'b1;
    count = 0;
    read_seen = 1'b0;
    order_ok = 1'b1;
    trim_quiet = 1'b1;
    strobe_last = 1'b0;
    while (!read_seen && count < 400) begin
      @(posedge clk);
      #1;
      count++;
      if (read_done) read_seen = 1'b1;
      else if (count > 1 && !(xu && rd)) order_ok = 1'b0;
      if (count == 1)
        check(read_done === 1'b0 && range === 1'b0 && drift === 7'd0,
              "reading outputs cleared at launch");
      if (done !== done_before || code_out !== code_before) trim_quiet = 1'b0;
      if (cmp_clk && !strobe_last)
        check((count - 1) % StepCycles == StrobeCycle,
              $sformatf("reading strobe in cycle %0d of its step", (count - 1) % StepCycles));
      strobe_last = cmp_clk;
    end
    read_start = 1'b0;
    drift_read = $signed(drift);
    range_read = range;
    check(read_seen, "read_done after reading");
    check(order_ok, "xu and rd high through the reading");
    check(count >= 192 && count <= 194, $sformatf("reading took %0d cycles", count));
    check(strobes - start_strobes == 6, "six strobes in a reading");
    check(strobe_cycles - start_strobe_cycles == 6, "each reading strobe one cycle long");
    check(xu === 1'b0 && rd === 1'b0 && cmp_clk === 1'b0, "xu, rd and cmp_clk low after a reading");
    check(trim_quiet, "done and code_out held through a reading");
    check(code_applied == applied,
          $sformatf("code %0d applied again after the reading, %0d seen", applied, code_applied));
  endtask

  bit found_seen[64], applied_seen[64];

  // expected drift and range from the threshold model
  task automatic check_reading(input real offset, input int applied, input int drift_read,
                               input bit range_read);
    int found, expected;
    bit expected_range;
    found = reading_found(offset);
    expected = saturated(applied + ReadSegmentSteps - found);
    expected_range = found == 0 || found == 63 || expected != applied + ReadSegmentSteps - found;
    found_seen[found] = 1'b1;
    applied_seen[applied] = 1'b1;
    check(drift_read == expected && range_read == expected_range,
          $sformatf("code %0d, offset %.3f mV, comparator %.3f mV, step %.3f mV: drift %0d range %0b, expected %0d range %0b (found %0d)",
                    applied, offset, comparator_offset_mv, step_mv, drift_read, range_read,
                    expected, expected_range, found));
  endtask

  task automatic check_cleared(input string where);
    check(rd === 1'b0 && xu === 1'b0 && read_done === 1'b0 && range === 1'b0 && drift === 7'd0,
          {"reading outputs cleared ", where});
    check(done === 1'b0 && code_out === 6'd0 && code_applied === code_in,
          {"code_in applied ", where});
  endtask

  // a reading from code_in, or from the code of a trim at trim_offset earlier in the burst
  task automatic reading_case(input real offset, input int applied, input bit trim_first = 1'b0,
                              input real trim_offset = 0.0);
    int drift_read, found, search_cycles;
    bit range_read;
    code_in = 6'(applied);
    enable_and_settle();
    if (trim_first) begin
      run_search(trim_offset, found, search_cycles);
      trim_start = 1'b0;
      check(is_nearest(trim_offset + comparator_offset_mv, found),
            $sformatf("trim before reading found %0d", found));
      applied = found;
    end
    run_reading(offset, drift_read, range_read);
    check_reading(offset, applied, drift_read, range_read);
    en = 1'b0;
    #5;
    check_cleared("after a reading and en low");
    cycles(2);
  endtask

  real FixedOffsets[20] = '{-39.9, -39.0, -38.2, -30.31, -17.5, -9.1, -4.7, -1.1, -0.2, 0.0,
                            0.3, 0.9, 2.6, 8.76, 19.9, 24.3, 31.2, 37.9, 39.1, 39.9};

  real ComparatorOffsets[4] = '{3.0, -3.0, 0.8, -1.7};
  real PathOffsets[6] = '{-38.0, -12.4, 0.0, 0.31, 17.05, 37.5};
  real Steps[2] = '{1.0, 1.5};

  int found, search_cycles, expected, start_cycle, launch_cycle, core_cycle;
  int draw, offset_seed = 17, wrong_before, moved_before, shifted;
  int reading_seed = 41, drift_read, trim_found, rd_before, strobes_before, covered_found, covered_applied;
  bit range_read;
  real offset, aging;

  initial begin
    $timeformat(-9, 1, " ns", 12);
    #1;

    // reset with every other input still unknown
    rst_n = 1'b0;
    clock_run = 1'b1;
    #10;
    watched = RegisteredOutputs;
    cycles(4);
    check(!unknown_under(RegisteredOutputs) && (out & RegisteredOutputs) == 27'b0,
          "registered outputs low in reset with unknown inputs");

    en = 1'b0;
    trim_start = 1'b0;
    read_start = 1'b0;
    stress_en = 1'b0;
    cmp = 1'b0;
    code_in = 6'd0;
    #10;
    watched = '1;
    check_known("in reset");
    check(out === 27'b0, "all outputs low in reset");
    #1000;
    rst_n = 1'b1;
    cycles(3);
    check_known("after reset");
    check(core_en === 1'b0 && xu === 1'b0 && cmp_clk === 1'b0 && done === 1'b0, "idle after reset");

    // stress enable alone
    stress_en = 1'b1;
    #5;
    check(sense_on === 1'b1 && core_en === 1'b0, "sense_on follows stress_en with en low");
    stress_en = 1'b0;
    #5;
    check(sense_on === 1'b0, "sense_on low in stress-free idle");

    // settle count
    code_in = 6'd41;
    @(negedge clk);
    en = 1'b1;
    #5;
    check(code_applied == 6'd41, "code_in applied before any search");
    cycles(79);
    check(core_en === 1'b0, "core_en still low after 79 cycles");
    check(sense_on === 1'b0, "sense_on low before core_en");
    cycles(1);
    check(core_en === 1'b1 && sense_on === 1'b1, "core_en and sense_on after 80 cycles");
    cycles(100);
    check(xu === 1'b0 && cmp_clk === 1'b0 && strobes == 0, "no search without trim_start");
    code_in = 6'd7;
    #5;
    check(code_applied == 6'd7, "code mux follows code_in");
    check_known("measuring");

    // search from a settled bias
    run_search(13.3, found, search_cycles);
    expected = nearest_code(13.3);
    check(is_nearest(13.3, found), $sformatf("found %0d, nearest %0d", found, expected));
    check(search_cycles >= 192 && search_cycles <= 194,
          $sformatf("search took %0d cycles", search_cycles));
    code_in = 6'd3;
    cycles(50);
    check(code_applied == found && code_out == found && done === 1'b1, "found code held after done");
    check_known("after search");

    // found code cleared by en low
    en = 1'b0;
    #5;
    check(code_applied == 6'd3 && done === 1'b0 && code_out == 6'd0 && core_en === 1'b0,
          "en low returns to code_in");

    // edges while en is low are ignored
    cycles(2);
    trim_start = 1'b1;
    cycles(2);
    trim_start = 1'b0;
    cycles(2);
    en = 1'b1;
    cycles(200);
    check(xu === 1'b0 && done === 1'b0 && strobes_outside == 0, "edge while en low ignored");
    en = 1'b0;
    cycles(2);

    // trim_start held high through the enable
    trim_start = 1'b1;
    cycles(2);
    start_cycle = strobes;
    en = 1'b1;
    cycles(300);
    check(strobes == start_cycle && xu === 1'b0 && done === 1'b0, "held trim_start starts no search");
    $display("held_start_strobes = %0d", strobes - start_cycle);
    check(code_applied == code_in, "held trim_start keeps code_in");
    trim_start = 1'b0;
    en = 1'b0;
    cycles(2);

    // edge before core_en is held
    offset_mv = -22.1;
    @(negedge clk);
    en = 1'b1;
    cycles(10);
    trim_start = 1'b1;
    cycles(3);
    trim_start = 1'b0;
    core_cycle = 0;
    launch_cycle = 0;
    for (int i = 14; i < 100; i++) begin
      cycles(1);
      if (core_en && core_cycle == 0) core_cycle = i;
      if (xu && launch_cycle == 0) launch_cycle = i;
    end
    check(core_cycle == 80, $sformatf("core_en at cycle %0d", core_cycle));
    check(launch_cycle == 81, $sformatf("held search launched at cycle %0d", launch_cycle));
    cycles(200);
    expected = nearest_code(-22.1);
    check(done === 1'b1 && is_nearest(-22.1, code_out),
          $sformatf("held search found %0d, nearest %0d", code_out, expected));
    en = 1'b0;
    cycles(2);

    // abort with the clock stopped
    enable_and_settle();
    offset_mv = 5.0;
    trim_start = 1'b1;
    cycles(70);
    check(xu === 1'b1, "search running before abort");
    @(negedge clk);
    clock_run = 1'b0;
    #2000;
    en = 1'b0;
    #5;
    check(xu === 1'b0 && cmp_clk === 1'b0 && core_en === 1'b0 && done === 1'b0,
          "abort clears with the clock stopped");
    check(code_applied == code_in && code_out == 6'd0, "abort restores code_in");
    check_known("after abort");
    #2000;
    clock_run = 1'b1;
    en = 1'b1;
    cycles(79);
    check(core_en === 1'b0, "settle restarts after abort");
    cycles(1);
    check(core_en === 1'b1, "core_en after abort and re-enable");
    cycles(100);
    check(xu === 1'b0 && done === 1'b0, "aborted search does not resume");
    trim_start = 1'b0;

    // reset in the middle of a search
    cycles(2);
    run_search(-3.0, found, search_cycles);
    trim_start = 1'b0;
    cycles(2);
    trim_start = 1'b1;
    cycles(40);
    check(xu === 1'b1, "new edge after done starts a search");
    rst_n = 1'b0;
    #5;
    check({core_en, sense_on, xu, cmp_clk, done} === 5'b0 && code_out == 6'd0, "rst_n clears the search");
    check_known("in reset mid search");
    trim_start = 1'b0;
    en = 1'b0;
    cycles(2);
    rst_n = 1'b1;

    // nearest code over the range
    foreach (FixedOffsets[k]) trim_case(FixedOffsets[k]);
    repeat (30) begin
      draw = $dist_uniform(offset_seed, 0, 10000);
      trim_case(-40.0 + 0.008 * draw);
    end

    // comparator offset, nulled with the path offset
    shifted = 0;
    foreach (ComparatorOffsets[i]) begin
      comparator_offset_mv = ComparatorOffsets[i];
      foreach (PathOffsets[k]) begin
        trim_case(PathOffsets[k]);
        if (nearest_code(PathOffsets[k] + comparator_offset_mv) != nearest_code(PathOffsets[k])) shifted++;
      end
    end
    check(shifted > 0, "comparator offset moves the expected code");

    // DAC step at the ends of its range
    foreach (Steps[s]) begin
      step_mv = Steps[s];
      foreach (ComparatorOffsets[i]) begin
        comparator_offset_mv = ComparatorOffsets[i];
        foreach (PathOffsets[k]) trim_case(PathOffsets[k] * step_mv / 1.25);
      end
    end
    step_mv = 1.25;
    comparator_offset_mv = 0.0;

    // wrong decisions inside 0.3 mV, swept over a few steps about zero and about code 20
    band_mv = 0.3;
    wrong_before = wrong_decisions;
    moved_before = moved_codes;
    for (int k = -60; k <= 60; k++) trim_case(0.05 * k);
    for (int k = -30; k <= 30; k++) trim_case(14.375 + 0.05 * k);
    check(wrong_decisions > wrong_before && moved_codes > moved_before,
          $sformatf("%0d wrong decisions moved %0d codes", wrong_decisions - wrong_before,
                    moved_codes - moved_before));

    // a band wider than a step, with a comparator offset, and at the range ends
    band_mv = 2.0;
    comparator_offset_mv = -1.7;
    wrong_before = wrong_decisions;
    for (int k = -20; k <= 20; k++) trim_case(0.137 * k);
    foreach (FixedOffsets[k]) trim_case(FixedOffsets[k]);
    check(wrong_decisions > wrong_before, "wrong decisions in the wide band");

    // decisions inside 0.6 mV go either way at random
    band_mv = 0.6;
    random_wrong = 1'b1;
    wrong_before = wrong_decisions;
    repeat (60) begin
      comparator_offset_mv = -3.0 + 0.001 * $dist_uniform(offset_seed, 0, 6000);
      trim_case(-40.0 + 0.008 * $dist_uniform(offset_seed, 0, 10000));
    end
    check(wrong_decisions > wrong_before, "random wrong decisions");
    random_wrong = 1'b0;
    band_mv = 0.0;
    comparator_offset_mv = 0.0;

    // reading pending until core_en, against the code applied at its edge
    code_in = 6'd37;
    @(negedge clk);
    en = 1'b1;
    cycles(10);
    read_start = 1'b1;
    cycles(3);
    read_start = 1'b0;
    code_in = 6'd5;
    offset_mv = offset_for_found(30);
    core_cycle = 0;
    launch_cycle = 0;
    for (int i = 14; i < 100; i++) begin
      cycles(1);
      if (core_en && core_cycle == 0) core_cycle = i;
      if (rd && launch_cycle == 0) launch_cycle = i;
    end
    check(core_cycle == 80 && launch_cycle == 81,
          $sformatf("held reading launched at cycle %0d, core_en at %0d", launch_cycle, core_cycle));
    cycles(200);
    check(read_done === 1'b1 && done === 1'b0 && code_out == 6'd0, "held reading done, no trim reported");
    check_reading(offset_mv, 37, $signed(drift), range);
    check(code_applied == 6'd5, "code_in applied after the held reading");
    en = 1'b0;
    cycles(2);

    // reading after a trim leaves the trim's done and code
    reading_case(-5.303, 0, 1'b1, -5.3);
    code_in = 6'd9;
    enable_and_settle();
    run_search(-5.3, trim_found, search_cycles);
    run_reading(-5.3 + 12.603, drift_read, range_read);
    check_reading(-5.3 + 12.603, trim_found, drift_read, range_read);
    check(drift_read > 0, "aged sense device reads a positive drift");
    check(done === 1'b1 && code_out == trim_found && code_applied == trim_found,
          "trim code kept after the reading");
    run_search(7.3, found, search_cycles);
    check(is_nearest(7.3, found), $sformatf("trim after a reading found %0d", found));
    check(read_done === 1'b1 && $signed(drift) == drift_read && range == range_read,
          "reading held through a later trim");
    en = 1'b0;
    #5;
    check_cleared("after trim, reading and trim");
    cycles(2);

    // read edge during a trim is dropped
    code_in = 6'd22;
    enable_and_settle();
    strobes_before = strobes;
    rd_before = rd_cycles;
    offset_mv = 4.1;
    @(negedge clk);
    trim_start = 1'b1;
    cycles(50);
    read_start = 1'b1;
    cycles(50);
    read_start = 1'b0;
    cycles(120);
    check(done === 1'b1 && is_nearest(4.1, code_out), "trim runs through a read edge");
    cycles(250);
    check(strobes - strobes_before == 6 && rd_cycles == rd_before && read_done === 1'b0,
          "read edge during a trim not queued");
    read_start = 1'b1;
    cycles(2);
    read_start = 1'b0;
    cycles(200);
    check(read_done === 1'b1 && strobes - strobes_before == 12, "read edge after the trim runs");
    check_reading(4.1, code_out, $signed(drift), range);
    trim_start = 1'b0;
    en = 1'b0;
    cycles(2);

    // read edge held high past the end of a trim
    enable_and_settle();
    strobes_before = strobes;
    rd_before = rd_cycles;
    @(negedge clk);
    trim_start = 1'b1;
    cycles(100);
    read_start = 1'b1;
    cycles(350);
    check(done === 1'b1 && strobes - strobes_before == 6 && rd_cycles == rd_before && read_done === 1'b0,
          "read_start held past a trim starts no reading");
    trim_start = 1'b0;
    read_start = 1'b0;
    en = 1'b0;
    cycles(2);

    // trim edge during a reading is dropped
    code_in = 6'd50;
    enable_and_settle();
    strobes_before = strobes;
    offset_mv = offset_for_found(44);
    @(negedge clk);
    read_start = 1'b1;
    cycles(60);
    trim_start = 1'b1;
    cycles(40);
    trim_start = 1'b0;
    cycles(120);
    check(read_done === 1'b1 && done === 1'b0 && code_out == 6'd0, "reading runs through a trim edge");
    check_reading(offset_mv, 50, $signed(drift), range);
    cycles(250);
    check(strobes - strobes_before == 6 && done === 1'b0 && code_applied == 6'd50,
          "trim edge during a reading not queued");
    read_start = 1'b0;
    en = 1'b0;
    cycles(2);

    // both edges in one cycle: the trim runs and the reading is dropped
    code_in = 6'd14;
    enable_and_settle();
    strobes_before = strobes;
    rd_before = rd_cycles;
    offset_mv = -9.1;
    @(negedge clk);
    trim_start = 1'b1;
    read_start = 1'b1;
    cycles(2);
    trim_start = 1'b0;
    read_start = 1'b0;
    cycles(450);
    check(done === 1'b1 && is_nearest(-9.1, code_out) && read_done === 1'b0 && rd_cycles == rd_before
          && strobes - strobes_before == 6, "trim wins over a reading in the same cycle");
    en = 1'b0;
    cycles(2);

    // both edges pending at core_en: the trim runs and the reading is dropped
    @(negedge clk);
    en = 1'b1;
    strobes_before = strobes;
    rd_before = rd_cycles;
    cycles(10);
    read_start = 1'b1;
    cycles(5);
    trim_start = 1'b1;
    cycles(5);
    read_start = 1'b0;
    trim_start = 1'b0;
    cycles(500);
    check(done === 1'b1 && read_done === 1'b0 && rd_cycles == rd_before && strobes - strobes_before == 6,
          "trim wins over a pending reading");
    en = 1'b0;
    cycles(2);

    // read edges while en is low are ignored
    rd_before = rd_cycles;
    read_start = 1'b1;
    cycles(2);
    read_start = 1'b0;
    cycles(2);
    en = 1'b1;
    cycles(300);
    check(rd_cycles == rd_before && read_done === 1'b0, "read edge while en low ignored");
    en = 1'b0;
    cycles(2);

    // read_start held high through the enable
    read_start = 1'b1;
    cycles(2);
    strobes_before = strobes;
    rd_before = rd_cycles;
    en = 1'b1;
    cycles(300);
    check(strobes == strobes_before && rd_cycles == rd_before && read_done === 1'b0,
          "held read_start starts no reading");
    check(code_applied == code_in, "held read_start keeps code_in");
    read_start = 1'b0;
    en = 1'b0;
    cycles(2);

    // en low in the middle of a reading
    code_in = 6'd28;
    enable_and_settle();
    run_search(-12.4, trim_found, search_cycles);
    offset_mv = 3.2;
    @(negedge clk);
    read_start = 1'b1;
    cycles(100);
    check(rd === 1'b1 && xu === 1'b1 && code_out == trim_found, "reading running before en low");
    en = 1'b0;
    #5;
    check_cleared("after en low mid reading");
    check_known("after en low mid reading");
    read_start = 1'b0;
    cycles(2);
    en = 1'b1;
    cycles(300);
    check(xu === 1'b0 && rd === 1'b0 && read_done === 1'b0, "aborted reading does not resume");
    en = 1'b0;
    cycles(2);

    // found code at the ends of the range
    reading_case(offset_for_found(0), 0);
    reading_case(offset_for_found(0), 63);
    reading_case(offset_for_found(63), 0);
    reading_case(offset_for_found(63), 63);
    reading_case(offset_for_found(0) + 30.0, 40);
    reading_case(offset_for_found(63) - 30.0, 40);
    reading_case(offset_for_found(1), 20);
    reading_case(offset_for_found(62), 20);
    reading_case(offset_for_found(16), 63);
    reading_case(offset_for_found(15), 63);
    reading_case(offset_for_found(0), 47);
    reading_case(offset_for_found(0), 48);

    // drift over many found and applied codes
    // offsets and comparator offsets on a 10 uV grid 3 uV off every tie
    foreach (Steps[s]) begin
      step_mv = Steps[s];
      repeat (40) begin
        comparator_offset_mv = -3.0 + 0.01 * $dist_uniform(reading_seed, 0, 600);
        offset = (-30.0 + 0.01 * $dist_uniform(reading_seed, 0, 9500) + 0.003) * step_mv / 1.25;
        reading_case(offset, $dist_uniform(reading_seed, 0, 63));
      end
    end
    step_mv = 1.25;
    repeat (120) begin
      comparator_offset_mv = -3.0 + 0.01 * $dist_uniform(reading_seed, 0, 600);
      offset = -30.0 + 0.01 * $dist_uniform(reading_seed, 0, 9500) + 0.003;
      if ($dist_uniform(reading_seed, 0, 2) == 0) begin
        aging = 0.01 * $dist_uniform(reading_seed, -1000, 4500);
        reading_case(offset + aging, 0, 1'b1, offset);
      end else reading_case(offset, $dist_uniform(reading_seed, 0, 63));
    end
    comparator_offset_mv = 0.0;
    covered_found = 0;
    covered_applied = 0;
    foreach (found_seen[c]) begin
      covered_found += found_seen[c];
      covered_applied += applied_seen[c];
    end
    $display("reading_found_codes = %0d", covered_found);
    $display("reading_applied_codes = %0d", covered_applied);
    check(covered_found >= 48 && covered_applied >= 48,
          $sformatf("readings cover %0d found and %0d applied codes", covered_found, covered_applied));

    // analog burst, two readings and back
    code_in = 6'd45;
    enable_and_settle();
    strobes_before = strobes;
    cycles(100);
    check(code_applied == 6'd45 && xu === 1'b0 && strobes == strobes_before, "analog burst before the reading");
    run_reading(offset_for_found(20), drift_read, range_read);
    check(drift_read == 41 && range_read == 1'b0, $sformatf("first reading drift %0d", drift_read));
    cycles(100);
    check(code_applied == 6'd45 && xu === 1'b0 && strobes - strobes_before == 6,
          "analog burst after the reading");
    code_in = 6'd12;
    #5;
    check(code_applied == 6'd12, "code mux follows code_in after a reading");
    check(read_done === 1'b1 && range === 1'b0 && $signed(drift) == 41, "reading held in the analog burst");
    run_reading(offset_for_found(0), drift_read, range_read);
    check(drift_read == 28 && range_read == 1'b1, $sformatf("second reading drift %0d", drift_read));
    cycles(100);
    check(code_applied == 6'd12 && read_done === 1'b1 && range === 1'b1, "second reading held");
    en = 1'b0;
    #5;
    check_cleared("when en falls after the readings");
    cycles(2);

    check(rd_outside == 0, "rd high only inside a search");

    check(strobes_outside == 0, "no strobe outside the search");
    check_known("end");

    $display("wrong_decisions = %0d", wrong_decisions);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
