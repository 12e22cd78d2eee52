// Self-checking testbench of flip_ctrl driving the real-number core model, run by sram/logic.py
`timescale 1ns / 1ps

module logic_tb;

  localparam int WORDS = 16;
  localparam int LINE_READS = 16, LINE_BLANK = 100, ACTIVE_LINES = 480, BLANK_LINES = 45;

  logic        clk = 0, rst_n, en = 0, we = 0, test = 0;
  logic [3:0]  addr = 0;
  logic [15:0] din = 0;
  logic        done, tick, rd, wr, wb, inv, load_dout, load_flip;
  logic [3:0]  row;
  logic [15:0] wdata, dout;

  flip_ctrl controller (.*);
  sram16x16_model core (.*);

  always #10 clk = ~clk;

  // scoreboard
  // truth holds each word as a normal-mode read must return it. Entry into test mode discards the
  // polarity, so at that edge every known word becomes its raw value.
  logic [15:0] truth [WORDS];
  logic        known [WORDS];

  // reference of the flipping rules
  logic        ref_polarity, ref_pending, ref_test, ref_running, ref_done;
  logic [3:0]  ref_start, ref_end;
  int          sweeps, flip_writes_seen;

  // case bookkeeping
  string case_name = "reset";
  int    cycle_count, case_checks, case_failures, failures;

  // dout of the last user read
  logic        read_now, read_known, last_known;
  logic [15:0] read_expected, last_expected;

  // duty counters
  // Only a written word can change, so each word's inverted cycles are added up when it is
  // written or when counting stops, and not in every cycle.
  logic counting;
  int   counting_from, counted_cycles;
  int   inverted_cycles [WORDS], inverted_since [WORDS];
  logic inverted_now [WORDS];

  integer seed;

  function automatic logic inside_range(input logic [3:0] start_index, end_index, word);
    if (start_index <= end_index)
      return word >= start_index && word < end_index;
    return word >= start_index || word < end_index;
  endfunction

  function automatic logic ref_inverted(input logic [3:0] word);
    return ref_polarity ^ inside_range(ref_start, ref_end, word);
  endfunction

  function automatic logic [15:0] pattern(input int base, input int word);
    logic [3:0] w = 4'(word), b = 4'(base);
    return {w ^ 4'hA, b + w, ~w, b ^ 4'h6} ^ 16'h3C5A;
  endfunction

  function automatic int pick(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  task automatic begin_case(input string name);
    case_name = name;
    case_checks = 0;
    case_failures = 0;
  endtask

  task automatic end_case;
    $display("CASE %s checks %0d failures %0d", case_name, case_checks, case_failures);
  endtask

  task automatic fail(input string what);
    case_failures++;
    failures++;
    $display("FAIL %s cycle %0d: %s", case_name, cycle_count, what);
  endtask

  task automatic expect_true(input logic ok, input string what);
    case_checks++;
    if (ok !== 1'b1)
      fail(what);
  endtask

  // reference step at the clock edge
  task automatic reference(input logic en_i, we_i, input logic [3:0] addr_i, input logic [15:0] din_i,
                           input logic test_i);
    if (test_i && !ref_test) begin
      for (int w = 0; w < WORDS; w++)
        if (known[w])
          truth[w] = truth[w] ^ {16{ref_inverted(w)}};
      {ref_polarity, ref_pending, ref_running, ref_done, ref_start, ref_end} = '0;
    end
    if (!test_i)
      {ref_running, ref_done} = '0;
    ref_test = test_i;

    read_now = en_i && !we_i;
    if (read_now) begin
      read_known = known[addr_i];
      read_expected = test_i ? truth[addr_i] ^ {16{ref_inverted(addr_i)}} : truth[addr_i];
    end else if (en_i) begin
      truth[addr_i] = din_i;
      known[addr_i] = 1;
      if (ref_pending && addr_i == ref_end)
        ref_pending = 0;
    end else if (test_i && !ref_running) begin
      if (we_i && !ref_done)
        ref_running = 1;
    end else if (!ref_pending) begin
      ref_pending = 1;
    end else begin
      ref_pending = 0;
      ref_end = ref_end + 4'd1;
      if (ref_end == ref_start) begin
        ref_polarity = !ref_polarity;
        sweeps++;
        if (ref_running) begin
          ref_running = 0;
          ref_done = 1;
        end
      end
    end
  endtask

  // stored raw words against the scoreboard and the controller's own range and polarity
  task automatic check_stored;
    logic        inverted;
    logic [15:0] expected;
    for (int w = 0; w < WORDS; w++)
      if (known[w]) begin
        inverted = controller.polarity
                   ^ inside_range(controller.start_index, controller.end_index, 4'(w));
        expected = truth[w] ^ {16{inverted}};
        case_checks++;
        if (core.word[w] !== expected)
          fail($sformatf("word %0d stores %h, expected %h", w, core.word[w], expected));
      end
  endtask

  // checks late in the cycle, before the next edge
  task automatic observe(input int sweeps_before);
    if (read_now) begin
      last_known = read_known;
      last_expected = read_expected;
    end
    if (last_known) begin
      case_checks++;
      if (dout !== last_expected)
        fail($sformatf("dout %h, expected %h", dout, last_expected));
    end

    case_checks++;
    if ({controller.polarity, controller.start_index, controller.end_index, controller.flip_pending, done}
        !== {ref_polarity, ref_start, ref_end, ref_pending, ref_done})
      fail($sformatf("pol %b start %0d end %0d pending %b done %b, expected %b %0d %0d %b %b",
                     controller.polarity, controller.start_index, controller.end_index,
                     controller.flip_pending, done, ref_polarity, ref_start, ref_end, ref_pending,
                     ref_done));
    if (wb === 1'b1)
      flip_writes_seen++;

    if (sweeps != sweeps_before)
      check_stored();

    if (counting && wr === 1'b1)
      follow_word(row);
  endtask

  // one clock cycle: inputs set 1 ns before the edge, checks 19 ns after it
  task automatic cycle(input logic en_i, we_i, input logic [3:0] addr_i, input logic [15:0] din_i,
                       input logic test_i);
    int sweeps_before;
    sweeps_before = sweeps;
    en = en_i;
    we = we_i;
    addr = addr_i;
    din = din_i;
    test = test_i;
    @(posedge clk);
    cycle_count++;
    reference(en_i, we_i, addr_i, din_i, test_i);
    #19;
    observe(sweeps_before);
  endtask

  task automatic idle(input int count, input logic test_i = 0, input logic request = 0);
    repeat (count) cycle(0, request, 0, 0, test_i);
  endtask

  task automatic write_table(input int base, input int gap = 0, input logic test_i = 0);
    for (int w = 0; w < WORDS; w++) begin
      cycle(1, 1, 4'(w), pattern(base, w), test_i);
      idle(gap, test_i);
    end
  endtask

  task automatic read_table(input int gap = 0, input logic test_i = 0);
    for (int w = 0; w < WORDS; w++) begin
      cycle(1, 0, 4'(w), 0, test_i);
      idle(gap, test_i);
    end
  endtask

  // idle until end sits at the word with no flip pending
  task automatic advance_to(input logic [3:0] word);
    for (int n = 0; n < 64 && !(ref_end == word && !ref_pending); n++)
      idle(1);
    expect_true(ref_end == word && !ref_pending, $sformatf("end did not reach word %0d", word));
  endtask

  task automatic finish_sweep;
    advance_to(ref_start);
  endtask

  // directed cases

  task automatic alternating;
    int flips;
    begin_case("alternating");
    write_table(1);
    flips = flip_writes_seen;
    for (int n = 0; n < 32; n++) begin
      cycle(1, 0, 4'(n), 0, 0);
      cycle(1, 1, 4'(n + 8), pattern(2, n), 0);
    end
    expect_true(flip_writes_seen == flips, "flip write in back-to-back traffic");
    check_stored();
    read_table();
    end_case();

    begin_case("alternating_idle");
    flips = flip_writes_seen;
    for (int n = 0; n < 32; n++) begin
      cycle(1, 0, 4'(n * 5), 0, 0);
      idle(1);
      cycle(1, 1, ref_end + 4'd8, pattern(3, n), 0);
      idle(1);
    end
    expect_true(flip_writes_seen - flips == 32,
                $sformatf("%0d flip writes in 64 idle cycles between accesses", flip_writes_seen - flips));
    check_stored();
    read_table(1);
    end_case();
  endtask

  task automatic between_flip_read_and_write;
    begin_case("pending_user_read");
    write_table(4);
    advance_to(5);
    idle(1);
    expect_true(load_flip === 1'b1 && row === 4'd5, "no flip read of word 5");
    cycle(1, 0, 5, 0, 0);
    cycle(1, 0, 4, 0, 0);
    cycle(1, 0, 9, 0, 0);
    idle(1);
    expect_true(wb === 1'b1 && row === 4'd5, "no flip write of word 5 after the reads");
    finish_sweep();
    check_stored();
    read_table();
    end_case();

    begin_case("pending_write_end");
    write_table(5);
    advance_to(7);
    idle(1);
    cycle(1, 1, 7, 16'h1234, 0);
    idle(1);
    expect_true(load_flip === 1'b1 && wb === 1'b0 && row === 4'd7, "cancelled flip not read again");
    idle(1);
    expect_true(wb === 1'b1 && row === 4'd7, "no flip write of word 7");
    finish_sweep();
    check_stored();
    read_table();
    end_case();

    begin_case("pending_write_other");
    write_table(6);
    advance_to(11);
    idle(1);
    cycle(1, 1, 3, 16'hC0DE, 0);
    cycle(1, 1, 14, 16'hBEEF, 0);
    idle(1);
    expect_true(wb === 1'b1 && row === 4'd11, "pending flip of word 11 lost");
    finish_sweep();
    check_stored();
    read_table();
    end_case();
  endtask

  task automatic descending_writes;
    begin_case("descending_writes");
    write_table(7);
    for (int gap = 0; gap < 4; gap++) begin
      for (int w = WORDS - 1; w >= 0; w--) begin
        cycle(1, 1, 4'(w), pattern(8 + gap, w), 0);
        idle(gap);
      end
      check_stored();
      read_table(1);
    end
    finish_sweep();
    check_stored();
    read_table();
    end_case();
  endtask

  // idle until pol = 1 with end at the word
  task automatic polarity_one_at(input logic [3:0] word);
    for (int n = 0; n < 128 && !(ref_polarity && ref_end == word && !ref_pending); n++)
      idle(1);
    expect_true(controller.polarity === 1'b1 && controller.end_index === word,
                "sweep did not leave pol = 1");
  endtask

  task automatic test_entry;
    begin_case("test_entry_read");
    write_table(9);
    polarity_one_at(0);
    cycle(1, 0, 3, 0, 1);
    expect_true(inv === 1'b0, "inversion in a test-mode read");
    expect_true(dout === ~pattern(9, 3), "read at test entry not raw");
    read_table(0, 1);
    idle(2);
    write_table(10);
    polarity_one_at(6);
    cycle(1, 0, 2, 0, 1);
    cycle(1, 0, 9, 0, 1);
    check_stored();
    idle(2);
    end_case();

    begin_case("test_entry_write");
    write_table(11);
    polarity_one_at(0);
    cycle(1, 1, 4, 16'h5555, 1);
    expect_true(wdata === 16'h5555, $sformatf("write at test entry drives %h", wdata));
    check_stored();
    cycle(1, 0, 4, 0, 1);
    expect_true(dout === 16'h5555, "word written at test entry not read back raw");
    idle(2);
    end_case();
  endtask

  task automatic test_sweep;
    int flips;
    begin_case("test_idle_pairs");
    write_table(12);
    polarity_one_at(3);
    idle(1, 1);
    for (int n = 0; n < 8; n++) begin
      idle(1, 1);
      expect_true(rd === 1'b0 && wr === 1'b0, "array used in a test-mode idle cycle");
    end
    check_stored();
    write_table(13, 0, 1);
    check_stored();
    read_table(0, 1);
    end_case();

    begin_case("test_request_held");
    flips = flip_writes_seen;
    for (int n = 0; n < 200 && done !== 1'b1; n++)
      idle(1, 1, 1);
    expect_true(done === 1'b1 && flip_writes_seen - flips == 16,
                $sformatf("done %b after %0d flip writes", done, flip_writes_seen - flips));
    idle(200, 1, 1);
    expect_true(done === 1'b1 && flip_writes_seen - flips == 16 && controller.polarity === 1'b1,
                $sformatf("held request: done %b, %0d flip writes", done, flip_writes_seen - flips));
    check_stored();
    read_table(0, 1);
    end_case();

    begin_case("test_exit");
    idle(1);
    expect_true(done === 1'b0, "done high after test fell");
    read_table(1);
    write_table(14, 1);
    read_table(0);
    read_table(3);
    finish_sweep();
    check_stored();
    read_table(1);
    end_case();
  endtask

  // random traffic

  task automatic random_access(input logic test_i);
    logic [3:0] word;
    word = pick(8) == 0 ? ref_end : 4'(pick(WORDS));
    if (pick(2))
      cycle(1, 0, word, 0, test_i);
    else
      cycle(1, 1, word, 16'($random(seed)), test_i);
  endtask

  task automatic random_test_episode;
    case (pick(3))
      0: idle(1, 1);
      1: cycle(1, 0, 4'(pick(WORDS)), 0, 1);
      2: cycle(1, 1, 4'(pick(WORDS)), 16'($random(seed)), 1);
    endcase
    repeat (pick(40)) begin
      if (pick(3) == 0)
        idle(1 + pick(40), 1, pick(2));
      else
        random_access(1);
    end
  endtask

  task automatic random_traffic(input int cycles);
    int stop;
    begin_case($sformatf("random_seed_%0d", seed));
    for (int w = 0; w < WORDS; w++)
      cycle(1, 1, 4'(w), 16'($random(seed)), 0);
    stop = cycle_count + cycles;
    while (cycle_count < stop) begin
      case (pick(20))
        0, 1, 2, 3, 4, 5: idle(1 + pick(pick(4) == 0 ? 80 : 6));
        6, 7, 8, 9, 10, 11, 12: random_access(0);
        13, 14, 15, 16, 17: repeat (2 + pick(20)) random_access(0);
        18: check_stored();
        19: if (pick(15) == 0) random_test_episode();
      endcase
    end
    idle(70);
    check_stored();
    read_table();
    end_case();
  endtask

  // stress duty

  // raw word against the true word and its inverse, from this cycle on
  task automatic follow_word(input int w);
    logic inverted;
    case_checks++;
    if (core.word[w] === ~truth[w])
      inverted = 1;
    else if (core.word[w] === truth[w])
      inverted = 0;
    else begin
      fail($sformatf("word %0d stores %h, neither %h nor its inverse", w, core.word[w], truth[w]));
      inverted = 0;
    end
    if (inverted_now[w])
      inverted_cycles[w] += cycle_count - inverted_since[w];
    inverted_now[w] = inverted;
    inverted_since[w] = cycle_count;
  endtask

  task automatic start_counting;
    counting = 1;
    counting_from = cycle_count + 1;
    for (int w = 0; w < WORDS; w++) begin
      inverted_cycles[w] = 0;
      inverted_now[w] = 0;
      inverted_since[w] = counting_from;
      follow_word(w);
      inverted_since[w] = counting_from;
    end
  endtask

  task automatic stop_counting;
    counting = 0;
    counted_cycles = cycle_count + 1 - counting_from;
    for (int w = 0; w < WORDS; w++)
      if (inverted_now[w])
        inverted_cycles[w] += cycle_count + 1 - inverted_since[w];
  endtask

  // Periodic traffic runs whole turns of 64 periods, since with 65 idle cycles the flip phase
  // moves by one idle cycle a period and comes back after 64.
  task automatic periodic(input int idle_cycles, input int periods);
    real deviation, duty;
    deviation = 0.0;
    begin_case($sformatf("periodic_%0d", idle_cycles));
    write_table(15);
    finish_sweep();
    start_counting();
    repeat (periods) begin
      read_table();
      idle(idle_cycles);
    end
    stop_counting();
    for (int w = 0; w < WORDS; w++) begin
      duty = real'(inverted_cycles[w]) / counted_cycles;
      if (duty - 0.5 > deviation) deviation = duty - 0.5;
      if (0.5 - duty > deviation) deviation = 0.5 - duty;
    end
    end_case();
    $display("FIGURE duty_dev_%0d %0.6f", idle_cycles, deviation);
  endtask

  // Sensor frames: 16 back-to-back reads a line and 100 idle cycles of line blanking, 480 lines,
  // then 45 lines of vertical blanking (525 lines a frame, as in VGA timing). A cell's raw bit is
  // its true bit xor its word's inversion, which follow_word checks on every write of the word, so
  // the share of cycles it holds a 1 follows from the inverted cycles of its word.
  task automatic frame_workload(input int cycles);
    int  stop, line, ones;
    real duty, lowest, highest;
    begin_case("frame");
    stop = cycle_count + cycles;
    write_table(16);
    start_counting();
    line = 0;
    while (cycle_count < stop) begin
      if (line < ACTIVE_LINES)
        for (int w = 0; w < LINE_READS && cycle_count < stop; w++)
          cycle(1, 0, 4'(w), 0, 0);
      else
        for (int n = 0; n < LINE_READS && cycle_count < stop; n++)
          idle(1);
      for (int n = 0; n < LINE_BLANK && cycle_count < stop; n++)
        idle(1);
      line = (line + 1) % (ACTIVE_LINES + BLANK_LINES);
    end
    stop_counting();
    check_stored();
    lowest = 1.0;
    highest = 0.0;
    for (int w = 0; w < WORDS; w++)
      for (int b = 0; b < 16; b++) begin
        ones = truth[w][b] ? counted_cycles - inverted_cycles[w] : inverted_cycles[w];
        duty = real'(ones) / counted_cycles;
        if (duty < lowest) lowest = duty;
        if (duty > highest) highest = duty;
      end
    end_case();
    $display("FIGURE frame_duty_min %0.6f", lowest);
    $display("FIGURE frame_duty_max %0.6f", highest);
  endtask

  initial begin
    string part;
    int    cycles, periods;
    if (!$value$plusargs("part=%s", part))
      part = "cases";
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    if (!$value$plusargs("cycles=%d", cycles))
      cycles = 20000;
    if (!$value$plusargs("periods=%d", periods))
      periods = 256;

    for (int w = 0; w < WORDS; w++)
      known[w] = 0;
    {ref_polarity, ref_pending, ref_test, ref_running, ref_done, ref_start, ref_end} = '0;
    {read_now, last_known, counting} = '0;
    #1 rst_n = 0;
    #4 rst_n = 1;

    if (part == "cases") begin
      alternating();
      between_flip_read_and_write();
      descending_writes();
      test_entry();
      test_sweep();
    end else if (part == "random") begin
      random_traffic(cycles);
    end else if (part == "periodic") begin
      periodic(64, periods);
      periodic(65, periods);
    end else if (part == "frame") begin
      frame_workload(cycles);
    end else begin
      $display("unknown part %s", part);
      $finish(0);
    end

    $display("END logic_tb %s failures %0d cycles %0d", part, failures, cycle_count);
    $finish(0);
  end

endmodule
