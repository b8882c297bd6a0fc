`timescale 1ns / 1ps

// d_cosim passes one input and one output vector, most significant bit first
module lesam_ctrl_cosim (
    input  logic [12:0] in,
    output logic [26:0] out
);

  lesam_ctrl ctrl (
      .clk         (in[12]),
      .en          (in[11]),
      .rst_n       (in[10]),
      .trim_start  (in[9]),
      .read_start  (in[8]),
      .stress_en   (in[7]),
      .cmp         (in[6]),
      .code_in     (in[5:0]),
      .core_en     (out[26]),
      .sense_on    (out[25]),
      .xu          (out[24]),
      .rd          (out[23]),
      .cmp_clk     (out[22]),
      .done        (out[21]),
      .code_applied(out[20:15]),
      .code_out    (out[14:9]),
      .drift       (out[8:2]),
      .read_done   (out[1]),
      .range       (out[0])
  );

endmodule
