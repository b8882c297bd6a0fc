`timescale 1ns / 1ps

module lesam_ms_ctrl #(
    parameter int SETTLE_CYCLES = 80,
    parameter int STEP_CYCLES = 32,
    parameter int STROBE_CYCLE = 30,
    parameter int READ_SEGMENT_STEPS = 16
) (
    input  logic       clk,
    input  logic       en,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic       read_start,
    input  logic       stress_en,
    // the pin's name is a C++ keyword, which Verilator only warns of
    /* verilator lint_off SYMRSVDWORD */
    input  logic       auto,
    /* verilator lint_on SYMRSVDWORD */
    input  logic [1:0] site,
    input  logic       cmp,
    input  logic [5:0] code_in,
    output logic [3:0] core_en,
    output logic [3:0] sense_on,
    output logic [3:0] sel,
    output logic       xu,
    output logic       rd,
    output logic       cmp_clk,
    output logic       done,
    output logic [5:0] code_applied,
    output logic [5:0] code_out,
    output logic [6:0] drift,
    output logic       read_done,
    output logic       range,
    output logic [1:0] site_out
);

  // sel moves at the first edge of a burst, so core_en must not rise before the second
  if (SETTLE_CYCLES < 2) begin : settle_check
    $error("SETTLE_CYCLES must be at least 2");
  end

  logic core_enabled, sense_unused;

  lesam_ctrl #(
      .SETTLE_CYCLES     (SETTLE_CYCLES),
      .STEP_CYCLES       (STEP_CYCLES),
      .STROBE_CYCLE      (STROBE_CYCLE),
      .READ_SEGMENT_STEPS(READ_SEGMENT_STEPS)
  ) ctrl (
      .clk,
      .en,
      .rst_n,
      .trim_start,
      .read_start,
      .stress_en,
      .cmp,
      .code_in,
      .core_en (core_enabled),
      .sense_on(sense_unused),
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

  // clock gate, as in lesam_ctrl
  logic en_latched, clk_gated, clear_n;

  always_latch begin
    if (!clk) en_latched = en;
  end

  assign clk_gated = clk & en_latched;
  assign clear_n = rst_n & en;

  // first edge of a burst
  // EN low clears the flag alone, so the site register keeps the last site between bursts
  logic loaded;

  always_ff @(posedge clk_gated or negedge clear_n) begin
    if (!clear_n) loaded <= 1'b0;
    else loaded <= 1'b1;
  end

  // site register and round-robin counter
  logic [1:0] counter, next_site;

  assign next_site = auto ? counter : site;

  always_ff @(posedge clk_gated or negedge rst_n) begin
    if (!rst_n) begin
      site_out <= 2'd0;
      counter  <= 2'd0;
    end else if (!loaded) begin
      site_out <= next_site;
      counter  <= next_site + 2'd1;
    end
  end

  // site switches
  // Every site is cut off between bursts: a stressed site's FIN sits at VDD, and joined to the
  // shared lines it would hold them there, across the unselected sites' off switches. sel is
  // registered one-hot, so the switches see no decode glitch.
  always_ff @(posedge clk_gated or negedge clear_n) begin
    if (!clear_n) sel <= 4'b0000;
    else if (!loaded) sel <= 4'b0001 << next_site;
  end

  // per-site enables
  // rst_n also gates the enables directly, so every site is low through a reset in a burst.
  assign core_en  = sel & {4{core_enabled & rst_n}};
  assign sense_on = core_en | {4{stress_en}};

endmodule
