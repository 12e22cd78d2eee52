// Reset of flip_ctrl from an unknown state, run by sram/logic.py
`timescale 1ns / 1ps

module reset_tb;

  logic        clk, rst_n, en, we, test;
  logic [3:0]  addr;
  logic [15:0] din;
  logic        done, tick, rd, wr, wb, inv, load_dout, load_flip;
  logic [3:0]  row;
  logic [15:0] wdata;

  flip_ctrl controller (.*);

  // every output bit that is X or Z, each printed by port and bit
  task automatic count_unknown(input string check);
    logic [27:0] outputs;
    string       names [28];
    int          unknown = 0;
    outputs = {done, tick, row, rd, wr, wb, inv, load_dout, load_flip, wdata};
    names[27] = "done";
    names[26] = "tick";
    for (int b = 0; b < 4; b++)
      names[22 + b] = $sformatf("row[%0d]", b);
    names[21] = "rd";
    names[20] = "wr";
    names[19] = "wb";
    names[18] = "inv";
    names[17] = "load_dout";
    names[16] = "load_flip";
    for (int b = 0; b < 16; b++)
      names[b] = $sformatf("wdata[%0d]", b);
    for (int b = 0; b < 28; b++)
      if ($isunknown(outputs[b])) begin
        unknown++;
        $display("UNKNOWN %s %s", check, names[b]);
      end
    $display("CHECK %s bits 28 unknown %0d", check, unknown);
  endtask

  // The clock starts from X and runs before reset. rst_n falls from X with every other input
  // still X, and the first check comes 1 ns later, before any clock edge, since the reset is
  // asynchronous.
  initial begin
    #7 clk = 0;
    forever #10 clk = ~clk;
  end

  initial begin
    #50 rst_n = 0;
    #1 count_unknown("asserted");
    #44 {en, we, test, addr, din} = '0;
    #10 rst_n = 1;
    repeat (4) @(posedge clk);
    #5 count_unknown("released");
    $display("END reset_tb");
    $finish(0);
  end

endmodule
