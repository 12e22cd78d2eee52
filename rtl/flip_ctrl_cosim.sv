// flip_ctrl with one input and one output vector, for co-simulation under ngspice d_cosim (Icarus)
`timescale 1ps / 1ps

module flip_ctrl_cosim (
  input  wire [24:0] inputs,
  output wire [27:0] outputs
);

  flip_ctrl controller (
    .clk       (inputs[24]),
    .rst_n     (inputs[23]),
    .en        (inputs[22]),
    .we        (inputs[21]),
    .test      (inputs[20]),
    .addr      (inputs[19:16]),
    .din       (inputs[15:0]),
    .tick      (outputs[27]),
    .row       (outputs[26:23]),
    .rd        (outputs[22]),
    .wr        (outputs[21]),
    .wb        (outputs[20]),
    .inv       (outputs[19]),
    .load_dout (outputs[18]),
    .load_flip (outputs[17]),
    .wdata     (outputs[16:1]),
    .done      (outputs[0])
  );

endmodule
