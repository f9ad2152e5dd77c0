`timescale 1ns / 1ps

module nutsa_bist_tb;

  localparam real PERIOD = 4.0;
  localparam real WIRE = 0.5;
  localparam int WORDS = 16;
  localparam int ACCESSES = 224;
  localparam int ACCESSES_PER_WORD = 7;
  localparam int RESET_EDGES = 4;
  localparam int WATCHDOG = 300;
  localparam int DRAIN = 4;

  // case settings, from plusargs
  string name = "clean";
  int unknown_reset_edges = 0;
  int stuck_word = -1, stuck_bit = 0, stuck_value = 0;
  int flip_word = -1, flip_bit = 0, flip_write = 0, flip_unknown = 0;
  int failing_word;

  logic clk = 1'b0;
  logic rst_n;
  logic macro_clock_on = 1'b0;
  logic macro_clk;

  logic [3:0] a, macro_a;
  logic cen, wen, macro_cen, macro_wen;
  logic [15:0] d, macro_d, q;
  logic done, pass, fail;
  logic [3:0] fail_address;

  nutsa_bist bist (.clk, .rst_n, .a, .cen, .wen, .d, .q, .done, .pass, .fail, .fail_address);

  nutsa_model model (.CLK(macro_clk), .A(macro_a), .CEN(macro_cen), .WEN(macro_wen), .D(macro_d), .BWEN(16'h0000),
                     .Q(q));

  always #(PERIOD / 2) clk = !clk;

  // the macro's clock starts one cycle into reset, because a synchronous reset leaves the BIST's
  // outputs unknown until its first edge and the model counts an unknown CEN as a violation
  assign macro_clk = clk && macro_clock_on;

  // wires to the macro, transport delay
  always @(a) macro_a <= #WIRE a;
  always @(cen) macro_cen <= #WIRE cen;
  always @(wen) macro_wen <= #WIRE wen;
  always @(d) macro_d <= #WIRE d;

  // reference sequence
  logic reference_write [0:ACCESSES-1];
  logic [3:0] reference_address [0:ACCESSES-1];
  logic [15:0] reference_data [0:ACCESSES-1];
  int references = 0;

  function automatic logic [15:0] checkerboard(int word);
    logic [15:0] value;
    for (int bit_index = 0; bit_index < 16; bit_index++) value[bit_index] = (word + bit_index) % 2;
    return value;
  endfunction

  task automatic expect_access(logic write, int word, logic [15:0] data);
    reference_write[references] = write;
    reference_address[references] = word;
    reference_data[references] = data;
    references++;
  endtask

  task automatic expect_element(bit up, bit read_first, logic [15:0] read_data, bit write_second,
                                logic [15:0] write_data);
    for (int step = 0; step < WORDS; step++) begin
      int word = up ? step : WORDS - 1 - step;
      if (read_first) expect_access(1'b0, word, read_data);
      if (write_second) expect_access(1'b1, word, write_data);
    end
  endtask

  initial begin
    expect_element(1, 0, 16'h0000, 1, 16'h0000);
    expect_element(1, 1, 16'h0000, 1, 16'hFFFF);
    expect_element(1, 1, 16'hFFFF, 1, 16'h0000);
    expect_element(0, 1, 16'h0000, 1, 16'hFFFF);
    expect_element(0, 1, 16'hFFFF, 1, 16'h0000);
    expect_element(1, 1, 16'h0000, 0, 16'h0000);
    for (int word = 0; word < WORDS; word++) expect_access(1'b1, word, checkerboard(word));
    for (int word = 0; word < WORDS; word++) expect_access(1'b0, word, checkerboard(word));
    for (int word = 0; word < WORDS; word++) expect_access(1'b1, word, ~checkerboard(word));
    for (int word = 0; word < WORDS; word++) expect_access(1'b0, word, ~checkerboard(word));
  end

  // stuck-at cell, set again after every change of its word
  for (genvar word = 0; word < WORDS; word++) begin : stuck
    always @(model.mem[word])
      if (stuck_word == word) model.mem[word][stuck_bit] = stuck_value[0];
  end

  // pin scoreboard, at the macro's edges
  int accesses = 0, order_errors = 0;
  int reads [0:WORDS-1], writes [0:WORDS-1];
  logic [15:0] shadow [0:WORDS-1];
  logic strobe = 1'b0;
  logic [15:0] strobe_data;
  int unknown_strobes = 0, wrong_strobes = 0;
  logic flip_due = 1'b0, flipped = 1'b0;
  logic known;

  initial for (int word = 0; word < WORDS; word++) begin reads[word] = 0; writes[word] = 0; end

  always @(posedge macro_clk) begin
    if (strobe) begin
      if ($isunknown(q)) unknown_strobes++;
      else if (q !== strobe_data) wrong_strobes++;
    end
    strobe = 1'b0;

    // $isunknown of a concatenation reads 1 in Icarus 13, so each pin is tested alone
    if (macro_cen === 1'b0) begin
      known = !$isunknown(macro_wen) && !$isunknown(macro_a);
      if (accesses >= ACCESSES || !known) order_errors++;
      else if (macro_wen !== !reference_write[accesses] || macro_a !== reference_address[accesses]
               || (!macro_wen && macro_d !== reference_data[accesses])) order_errors++;

      if (known) begin
        if (macro_wen) begin
          reads[macro_a]++;
          strobe = 1'b1;
          strobe_data = shadow[macro_a];
        end else begin
          writes[macro_a]++;
          shadow[macro_a] = macro_d;
          if (macro_a == flip_word && writes[macro_a] == flip_write) flip_due = 1'b1;
        end
      end
      accesses++;
    end
  end

  // backdoor flip, or an unknown cell, after the write has landed and before the next edge
  always @(negedge macro_clk)
    if (flip_due && !flipped) begin
      model.mem[flip_word][flip_bit] = flip_unknown ? 1'bx : !model.mem[flip_word][flip_bit];
      flipped = 1'b1;
    end

  // outputs after every edge, read half a period later
  int edges = 0, done_edge = -1, unknown_outputs = 0, reset_errors = 0, status_changes = 0;
  logic watchdog = 1'b0;
  logic [28:0] outputs;
  logic [5:0] status, done_status;

  assign outputs = {a, cen, wen, d, done, pass, fail, fail_address};
  assign status = {pass, fail, fail_address};

  always @(negedge clk) begin
    edges++;
    if (edges > unknown_reset_edges) begin
      unknown_outputs += $countbits(outputs, 1'bx, 1'bz);
      if (edges <= unknown_reset_edges + RESET_EDGES && outputs !== {4'd0, 1'b1, 1'b1, 16'd0, 1'b0, 1'b0, 1'b0, 4'd0})
        reset_errors++;
    end

    // pass, fail and fail_address are final when done rises
    if (done_edge >= 0 && status !== done_status) status_changes++;
    if (done === 1'b1 && done_edge < 0) begin
      done_edge = edges - unknown_reset_edges - RESET_EDGES;
      done_status = status;
    end
  end

  // checks
  int failures = 0;

  task automatic check(bit good, string what);
    if (!good) begin
      failures++;
      $display("check failed: %s: %s", name, what);
    end
  endtask

  function automatic int words_tested();
    int count = 0;
    for (int word = 0; word < WORDS; word++) count += reads[word] > 0 && writes[word] > 0;
    return count;
  endfunction

  function automatic bit every_word_seven();
    for (int word = 0; word < WORDS; word++)
      if (reads[word] != ACCESSES_PER_WORD || writes[word] != ACCESSES_PER_WORD) return 0;
    return 1;
  endfunction

  task automatic finish();
    if (flip_unknown) begin
      check(!watchdog && done === 1'b1 && fail !== 1'b0 && pass !== 1'b1,
            $sformatf("an unknown q at word %0d left done %b pass %b fail %b", flip_word, done, pass, fail));
    end else if (stuck_word >= 0 || flip_word >= 0) begin
      // with a stuck cell and a flip, the stuck cell fails first
      failing_word = stuck_word >= 0 ? stuck_word : flip_word;
      check(!watchdog && done === 1'b1 && fail === 1'b1 && pass === 1'b0 && fail_address === failing_word[3:0]
            && status_changes == 0,
            $sformatf("expected a fail at word %0d, got done %b pass %b fail %b fail_address %0d, %0d changes after done",
                      failing_word, done, pass, fail, fail_address, status_changes));
    end else begin
      check(!watchdog, $sformatf("done within %0d cycles", WATCHDOG));
      check(pass === 1'b1 && fail === 1'b0, $sformatf("pass %b fail %b", pass, fail));
      check(status_changes == 0, $sformatf("pass, fail or fail_address changed %0d times after done", status_changes));
      check(unknown_strobes == 0, $sformatf("q unknown at %0d compare strobes", unknown_strobes));
      check(wrong_strobes == 0, $sformatf("q differs from the written word at %0d compare strobes", wrong_strobes));
      check(accesses == ACCESSES, $sformatf("%0d enabled cycles", accesses));
      check(every_word_seven(), "every word read and written 7 times");
      check(order_errors == 0, $sformatf("%0d accesses out of order or with wrong data", order_errors));
    end
    if (unknown_reset_edges > 0) check(reset_errors == 0, $sformatf("reset values wrong after %0d edges", reset_errors));

    failures += model.violations;
    $display("bist case=%s failures=%0d violations=%0d unknown_outputs=%0d enabled_cycles=%0d words_tested=%0d done_cycle=%0d",
             name, failures, model.violations, unknown_outputs, accesses, words_tested(), done_edge);
    $finish;
  endtask

  initial begin
    void'($value$plusargs("case=%s", name));
    void'($value$plusargs("unknown_reset_edges=%d", unknown_reset_edges));
    void'($value$plusargs("stuck_word=%d", stuck_word));
    void'($value$plusargs("stuck_bit=%d", stuck_bit));
    void'($value$plusargs("stuck_value=%d", stuck_value));
    void'($value$plusargs("flip_word=%d", flip_word));
    void'($value$plusargs("flip_bit=%d", flip_bit));
    void'($value$plusargs("flip_write=%d", flip_write));
    void'($value$plusargs("flip_unknown=%d", flip_unknown));

    // power-up, then reset
    rst_n = 1'bx;
    repeat (unknown_reset_edges) @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    macro_clock_on = 1'b1;
    repeat (RESET_EDGES - 1) @(negedge clk);
    rst_n = 1'b1;

    // run
    fork
      begin
        wait (done === 1'b1);
        repeat (DRAIN) @(negedge clk);
      end
      begin
        repeat (WATCHDOG) @(negedge clk);
        watchdog = 1'b1;
        $display("watchdog: done not seen %0d cycles after reset", WATCHDOG);
      end
    join_any
    finish();
  end

endmodule
