// Model bench: flip_ctrl driving the real-number core from the stimulus file that the script writes
`timescale 1ps / 1ps

module model_tb;
  logic        clk = 0, rst_n = 1, en = 0, we = 0, test = 0;
  logic [3:0]  addr = 0;
  logic [15:0] din = 0;
  logic        done, tick, rd, wr, wb, inv, load_dout, load_flip;
  logic [3:0]  row;
  logic [15:0] wdata, dout;

  flip_ctrl controller (.*);
  sram16x16_model core (.*);

  // the benches' clock: first rising edge at 10 ns, 50 MHz
  initial begin
    #10000;
    forever begin
      clk = 1;
      #10000 clk = 0;
      #10000;
    end
  end

  always @(dout)
    $display("dout %0d %h", $time, dout);

  // stimulus lines: time in ps, rst_n en we test addr din
  int    file, count;
  longint at;
  logic  next_rst_n, next_en, next_we, next_test;
  logic [3:0]  next_addr;
  logic [15:0] next_din;
  string path;

  initial begin
    if (!$value$plusargs("stimulus=%s", path))
      $fatal(1, "no +stimulus file");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%d %b %b %b %b %h %h\n", at, next_rst_n, next_en, next_we, next_test,
                      next_addr, next_din);
      if (count != 7)
        $fatal(1, "stimulus line with %0d fields", count);
      #(at - $time);
      {rst_n, en, we, test, addr, din} = {next_rst_n, next_en, next_we, next_test, next_addr, next_din};
    end
    #40000;
    $display("split_mv %f", core.split_mv);
    $display("end %0d", $time);
    $finish(0);
  end
endmodule
