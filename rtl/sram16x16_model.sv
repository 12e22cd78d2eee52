// Real-number model of the sram16x16 core, driven by flip_ctrl exactly as the transistor core is.
// Each tick edge starts one access, and its events follow the read path stage by stage: the start pulse
// and decode, the wordline rising into its load, the replica bitline timing sae while the cell
// discharges its bitline, and the sense amplifier resolving the split into dout. The stage figures are
// reals taken from block simulations at one corner and passed in as plusargs (ns, kohm, fF, uA, mV).
// The controller itself has no delay here, so its clock-to-output is the first stage of the model.
`timescale 1ps / 1ps

module sram16x16_model (
  input  logic        tick,
  input  logic [3:0]  row,
  input  logic        rd,
  input  logic        wr,
  input  logic        wb,
  input  logic        inv,
  input  logic        load_dout,
  input  logic        load_flip,
  input  logic [15:0] wdata,
  output logic [15:0] dout
);

  // block figures, typical defaults
  real vdd             = 1.8;
  real t_clock_tick_ns = 0.55;   // clk to tick 50 %, the controller's clock tree and output flop
  real t_tick_wlen_ns  = 0.55;   // tick 50 % to wlen 50 %, input buffer, tick delay and timing block
  real t_decode_ns     = 0.10;   // row decoder and wordline driver with no load
  real r_wordline_kohm = 0.6;    // wordline driver's output resistance
  real c_wordline_ff   = 60.0;   // 16 cells, wire and the driver's own drain
  real t_replica_ns    = 0.55;   // wlen to sae through the replica column and sae driver
  real i_cell_ua       = 150.0;  // cell read current, mean of bitline at vdd and at vdd/2
  real c_bitline_ff    = 35.0;
  real t_sense_ns      = 0.95;   // sae to dout at the reference split
  real tau_sense_ns    = 0.03;   // regeneration time constant of the StrongARM latch
  real v_sense_ref_mv  = 400.0;

  initial begin
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("t_clock_tick_ns=%f", t_clock_tick_ns));
    void'($value$plusargs("t_tick_wlen_ns=%f", t_tick_wlen_ns));
    void'($value$plusargs("t_decode_ns=%f", t_decode_ns));
    void'($value$plusargs("r_wordline_kohm=%f", r_wordline_kohm));
    void'($value$plusargs("c_wordline_ff=%f", c_wordline_ff));
    void'($value$plusargs("t_replica_ns=%f", t_replica_ns));
    void'($value$plusargs("i_cell_ua=%f", i_cell_ua));
    void'($value$plusargs("c_bitline_ff=%f", c_bitline_ff));
    void'($value$plusargs("t_sense_ns=%f", t_sense_ns));
    void'($value$plusargs("tau_sense_ns=%f", tau_sense_ns));
    void'($value$plusargs("v_sense_ref_mv=%f", v_sense_ref_mv));
  end

  // read path
  // kohm times fF is ps, and uA times ns over fF is V. Past half swing the cell's pass gate leaves saturation and the bitline
  // falls like an RC discharge, with the cell as a resistor vdd / i_cell.
  real t_start_ns, t_wordline_ns, t_split_ns, split_mv, t_dout_ns;

  always @* begin
    t_start_ns    = t_clock_tick_ns + t_tick_wlen_ns;
    t_wordline_ns = t_start_ns + t_decode_ns + $ln(2.0) * r_wordline_kohm * c_wordline_ff * 1e-3;
    t_split_ns    = t_start_ns + t_replica_ns - t_wordline_ns;
    if (t_split_ns > 0.0)
      split_mv    = vdd * 1e3 * (1.0 - $exp(-t_split_ns * i_cell_ua / (vdd * c_bitline_ff)));
    else
      split_mv    = 0.0;
    t_dout_ns     = t_start_ns + t_replica_ns + t_sense_ns
                    + tau_sense_ns * $ln(v_sense_ref_mv / (split_mv > 1.0 ? split_mv : 1.0));
  end

  // array and latches
  logic [15:0] word [16];
  logic [15:0] flip_latch;

  // one access per tick edge
  // The controls are sampled when wlen rises, as the decoder and write drivers see them.
  logic [3:0]  access_row;
  logic        access_read, access_write, access_inv, access_dout, access_latch;
  logic [15:0] access_data;

  always @(tick) begin
    #(t_start_ns * 1000.0);
    access_row   = row;
    access_read  = rd;
    access_write = wr;
    access_inv   = inv;
    access_dout  = load_dout;
    access_latch = load_flip;
    access_data  = wb ? ~flip_latch : wdata;

    if (access_write) begin
      #((t_wordline_ns - t_start_ns) * 1000.0);
      word[access_row] = access_data;
    end else if (access_read) begin
      #((t_dout_ns - t_start_ns) * 1000.0);
      if (access_latch)
        flip_latch = word[access_row];
      if (access_dout)
        dout = word[access_row] ^ {16{access_inv}};
    end
  end

endmodule
