// Directed cases of the flip controller's test-mode rules, run by tests/test_flip_ctrl_rtl.py:
// a write sampled at the edge that enters test mode after a sweep left pol = 1, and a sweep request
// held until done and beyond. Each failed check prints a line starting with FAIL; the end prints PASS
// only when none failed.

`timescale 1ns / 1ps

module flip_ctrl_cases_tb;
  logic clk = 0, rst_n = 0, en = 0, we = 0, test = 0;
  logic [3:0] addr = 0;
  logic [15:0] din = 0;
  logic done, tick, rd, wr, wb, inv, load_dout, load_flip;
  logic [3:0] row;
  logic [15:0] wdata;
  int failures = 0;

  flip_ctrl dut (.*);

  always #10 clk = ~clk;

  task automatic cycle(input logic en_i, we_i, input logic [3:0] addr_i, input logic [15:0] din_i,
                       input logic test_i);
    @(negedge clk);
    en = en_i; we = we_i; addr = addr_i; din = din_i; test = test_i;
    @(posedge clk);
    #1;
  endtask

  task automatic check(input string what, input logic ok);
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  int flip_writes;

  initial begin
    #25 rst_n = 1;
    // the table, then one whole sweep in 32 idle cycles: pol = 1
    for (int w = 0; w < 16; w++) cycle(1, 1, w[3:0], 16'h0000, 0);
    repeat (32) cycle(0, 0, 0, 0, 0);
    check("pol is 1 after one sweep", dut.polarity == 1);

    // a write sampled at the edge where test rises takes the cleared state
    cycle(1, 1, 4'd0, 16'h5555, 1);
    check($sformatf("write at test entry stores din (wdata %h)", wdata), wdata == 16'h5555);
    check("state cleared at test entry", dut.polarity == 0 && dut.end_index == 0);

    // a request held until done and long after: exactly one sweep
    flip_writes = 0;
    for (int c = 0; c < 200; c++) begin
      cycle(0, 1, 0, 0, 1);
      if (wb) flip_writes++;
    end
    check($sformatf("one sweep of 16 flip writes (saw %0d)", flip_writes), flip_writes == 16);
    check("done high while test stays high", done == 1);
    check("pol toggled once by the sweep", dut.polarity == 1);

    // done clears when test falls
    cycle(0, 0, 0, 0, 0);
    check("done low after test falls", done == 0);

    if (failures == 0) $display("PASS");
    $finish;
  end
endmodule
