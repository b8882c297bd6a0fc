`timescale 1ns / 1ps

// d_cosim passes vectors most significant bit first, in the order they are declared. Icarus's
// shim takes at most 32 bits a port, so the 39 outputs leave as two vectors, the site lines
// first.
module lesam_ms_ctrl_cosim (
    input  logic [15:0] in,
    output logic [11:0] site_lines,
    output logic [26:0] out
);

  lesam_ms_ctrl ctrl (
      .clk         (in[15]),
      .en          (in[14]),
      .rst_n       (in[13]),
      .trim_start  (in[12]),
      .read_start  (in[11]),
      .stress_en   (in[10]),
      .auto        (in[9]),
      .site        (in[8:7]),
      .cmp         (in[6]),
      .code_in     (in[5:0]),
      .core_en     (site_lines[11:8]),
      .sense_on    (site_lines[7:4]),
      .sel         (site_lines[3:0]),
      .xu          (out[26]),
      .rd          (out[25]),
      .cmp_clk     (out[24]),
      .done        (out[23]),
      .code_applied(out[22:17]),
      .code_out    (out[16:11]),
      .drift       (out[10:4]),
      .read_done   (out[3]),
      .range       (out[2]),
      .site_out    (out[1:0])
  );

endmodule
