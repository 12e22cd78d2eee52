// The flip controller of sram16x16 turns each cycle's request into one array access and drives the core
// straight from its flops. In idle cycles it flips the words one by one (a flip read of word end, then a
// flip write of its inverse), and it keeps start, end and a polarity bit so that user reads and writes see
// true data. Test mode clears that state, reads without inversion and makes one forced sweep on request.

module flip_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  input  logic        test,
  output logic        done,
  output logic        tick,
  output logic [3:0]  row,
  output logic        rd,
  output logic        wr,
  output logic        wb,
  output logic        inv,
  output logic        load_dout,
  output logic        load_flip,
  output logic [15:0] wdata
);

  logic       polarity, flip_pending, test_seen, sweep_running;
  logic [3:0] start_index, end_index;

  // Entry into test mode clears the flip state for the access of that same edge too, so it is taken
  // through this view and not through the registers.
  logic       entering, polarity_now, pending_now;
  logic [3:0] start_now, end_now;

  assign entering     = test && !test_seen;
  assign polarity_now = polarity && !entering;
  assign pending_now  = flip_pending && !entering;
  assign start_now    = entering ? 4'd0 : start_index;
  assign end_now      = entering ? 4'd0 : end_index;

  // polarity of the addressed word
  logic in_range, addr_inverted;

  assign in_range      = (start_now <= end_now) ? (addr >= start_now && addr < end_now)
                                                : (addr >= start_now || addr < end_now);
  assign addr_inverted = polarity_now ^ in_range;

  // kind of cycle
  logic user_read, user_write, flipping, flip_read, flip_write, wrapped, sweep_request;
  logic [3:0] next_end;

  assign user_read     = en && !we;
  assign user_write    = en && we;
  assign flipping      = !test || sweep_running;
  assign flip_read     = !en && flipping && !pending_now;
  assign flip_write    = !en && flipping && pending_now;
  assign next_end      = end_now + 4'd1;
  assign wrapped       = flip_write && next_end == start_now;
  assign sweep_request = test && !en && we && !sweep_running && !done;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {polarity, flip_pending, test_seen, sweep_running, start_index, end_index} <= '0;
      {tick, row, rd, wr, wb, inv, load_dout, load_flip, wdata, done} <= '0;
    end else begin
      // core controls
      tick      <= tick ^ (en || flip_read || flip_write);
      row       <= en ? addr : end_now;
      rd        <= user_read || flip_read;
      wr        <= user_write || flip_write;
      wb        <= flip_write;
      inv       <= user_read && !test && addr_inverted;
      load_dout <= user_read;
      load_flip <= flip_read;
      if (user_write)
        wdata <= din ^ {16{addr_inverted}};

      // flip state
      test_seen    <= test;
      start_index  <= start_now;
      end_index    <= flip_write ? next_end : end_now;
      polarity     <= polarity_now ^ wrapped;
      flip_pending <= flip_read || (pending_now && !flip_write && !(user_write && addr == end_now));

      // forced sweep
      sweep_running <= test && (sweep_request || (sweep_running && !wrapped));
      done          <= test && (done || (sweep_running && wrapped));
    end
  end

endmodule
