`timescale 1ns / 1ps

module lesam_ctrl #(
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
    input  logic       cmp,
    input  logic [5:0] code_in,
    output logic       core_en,
    output logic       sense_on,
    output logic       xu,
    output logic       rd,
    output logic       cmp_clk,
    output logic       done,
    output logic [5:0] code_applied,
    output logic [5:0] code_out,
    output logic [6:0] drift,
    output logic       read_done,
    output logic       range
);

  localparam int StepWidth = $clog2(STEP_CYCLES);

  // EN low acts like reset, so an abort holds even with the clock stopped
  logic clear_n;
  assign clear_n = rst_n & en;

  // clock gate
  // EN is latched while CLK is low, so the registers see no clock in stress mode and the
  // gated clock has no glitch
  logic en_latched, clk_gated;

  always_latch begin
    if (!clk) en_latched = en;
  end

  assign clk_gated = clk & en_latched;

  // settle count
  logic [6:0] settle;

  always_ff @(posedge clk_gated or negedge clear_n) begin
    if (!clear_n) begin
      settle  <= '0;
      core_en <= 1'b0;
    end else if (!core_en) begin
      settle  <= settle + 7'd1;
      core_en <= (settle == 7'(SETTLE_CYCLES - 1));
    end
  end

  // start edges
  // History resets to 1, so a start already high at enable is no edge. An edge during a search
  // is dropped, and when both starts are requested at a launch the trim runs and the reading is
  // dropped.
  logic trim_last, trim_pending, read_last, read_pending;
  logic launch, launch_read;
  wire  trim_edge = trim_start & ~trim_last;
  wire  read_edge = read_start & ~read_last;
  wire  trim_request = trim_pending | trim_edge;
  wire  read_request = read_pending | read_edge;
  assign launch = core_en & ~xu & (trim_request | read_request);
  assign launch_read = launch & ~trim_request;

  always_ff @(posedge clk_gated or negedge clear_n) begin
    if (!clear_n) begin
      trim_last    <= 1'b1;
      trim_pending <= 1'b0;
      read_last    <= 1'b1;
      read_pending <= 1'b0;
    end else begin
      trim_last <= trim_start;
      read_last <= read_start;
      if (launch) begin
        trim_pending <= 1'b0;
        read_pending <= 1'b0;
      end else begin
        if (trim_edge && !xu) trim_pending <= 1'b1;
        if (read_edge && !xu) read_pending <= 1'b1;
      end
    end
  end

  // code applied at the read edge
  logic [5:0] reference;

  always_ff @(posedge clk_gated or negedge clear_n) begin
    if (!clear_n) reference <= '0;
    else if (read_edge && !xu) reference <= code_applied;
  end

  // successive approximation, xu high while searching and rd high too in a reading
  // A reading runs on its own trial register, so the trim's code and code_out stay as they are.
  logic [StepWidth-1:0] cycle;
  logic [2:0] bit_index;
  logic [5:0] code, trial, search, next_code, found;
  logic searched;

  assign search = rd ? trial : code;

  // q is read at the step's last edge, a cycle after cmp_clk
  always_comb begin
    next_code = search;
    if (cmp) next_code[bit_index] = 1'b0;
    if (bit_index != 3'd0) next_code[bit_index-3'd1] = 1'b1;
  end

  // drift
  // The reading segment lowers the reading by READ_SEGMENT_STEPS, so a reading's found code
  // sits that many codes above the trim's scale. found is valid in the last step only.
  logic signed [7:0] difference;
  logic [6:0] drift_next;
  logic saturated;

  assign found = {trial[5:1], trial[0] & ~cmp};
  assign difference = $signed({2'b00, reference}) + 8'(READ_SEGMENT_STEPS) - $signed({2'b00, found});
  assign saturated = difference > 8'sd63 || difference < -8'sd64;
  assign drift_next = (difference > 8'sd63) ? 7'h3f : (difference < -8'sd64) ? 7'h40 : 7'(difference);

  always_ff @(posedge clk_gated or negedge clear_n) begin
    if (!clear_n) begin
      xu        <= 1'b0;
      rd        <= 1'b0;
      done      <= 1'b0;
      read_done <= 1'b0;
      range     <= 1'b0;
      drift     <= '0;
      searched  <= 1'b0;
      cmp_clk   <= 1'b0;
      cycle     <= '0;
      bit_index <= '0;
      code      <= '0;
      trial     <= '0;
    end else if (launch) begin
      xu        <= 1'b1;
      cycle     <= '0;
      bit_index <= 3'd5;
      if (launch_read) begin
        rd        <= 1'b1;
        read_done <= 1'b0;
        range     <= 1'b0;
        drift     <= '0;
        trial     <= 6'b100000;
      end else begin
        done     <= 1'b0;
        searched <= 1'b1;
        code     <= 6'b100000;
      end
    end else if (xu) begin
      cycle   <= (cycle == StepWidth'(STEP_CYCLES - 1)) ? '0 : cycle + 1'b1;
      cmp_clk <= (cycle == StepWidth'(STROBE_CYCLE - 1));

      if (cycle == StepWidth'(STEP_CYCLES - 1)) begin
        if (rd) trial <= next_code;
        else code <= next_code;
        if (bit_index == 3'd0) begin
          xu <= 1'b0;
          if (rd) begin
            rd        <= 1'b0;
            read_done <= 1'b1;
            drift     <= drift_next;
            range     <= saturated || found == 6'd0 || found == 6'd63;
          end else done <= 1'b1;
        end else bit_index <= bit_index - 3'd1;
      end
    end
  end

  // outputs
  assign code_applied = rd ? trial : searched ? code : code_in;
  assign code_out = code;
  assign sense_on = core_en | stress_en;

endmodule
