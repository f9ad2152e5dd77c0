`timescale 1ns / 1ps

module nutsa_bist_tb;

  localparam real PERIOD = 4.0;
  localparam int WORDS = 16;
  localparam int ACCESSES = 400;
  localparam int READS_PER_WORD = 15;
  localparam int WRITES_PER_WORD = 10;
  localparam int RESET_EDGES = 4;
  localparam int WATCHDOG = 500;
  localparam int DRAIN = 4;

  // fault types that the bench injects into the model's array
  localparam int NO_FAULT = 0;
  localparam int TRANSITION = 1;
  localparam int COUPLING = 2;
  localparam int DECODER_ALSO = 3;
  localparam int DECODER_MOVED = 4;
  localparam int DESTRUCTIVE_READ = 5;
  localparam int DECEPTIVE_READ = 6;
  localparam int MASKED_WRITE = 7;

  // case settings, from plusargs
  string name = "clean";
  int unknown_reset_edges = 0;
  int stuck_word = -1, stuck_bit = 0, stuck_value = 0;
  int flip_word = -1, flip_bit = 0, flip_write = 0, flip_unknown = 0;
  string fault_name = "none";
  int fault = NO_FAULT;
  int fault_word = 0, fault_bit = 0, fault_value = 0;
  int victim_word = 0, victim_bit = 0, victim_value = 0;
  int listed_miss = 0;
  logic zero_delay;
  real wire_delay = 0.5;
  int failing_word;

  logic clk = 1'b0;
  logic rst_n;
  logic macro_clock_on = 1'b0;
  logic macro_clk;

  logic [3:0] a, macro_a;
  logic cen, wen, macro_cen, macro_wen;
  logic [15:0] d, bwen, macro_d, macro_bwen, q;
  logic done, pass, fail;
  logic [3:0] fail_address;

  nutsa_bist bist (.clk, .rst_n, .a, .cen, .wen, .d, .bwen, .q, .done, .pass, .fail, .fail_address);

  nutsa_model model (.CLK(macro_clk), .A(macro_a), .CEN(macro_cen), .WEN(macro_wen), .D(macro_d), .BWEN(macro_bwen),
                     .Q(q));

  always #(PERIOD / 2) clk = !clk;

  // the macro's clock starts one cycle into reset, because a synchronous reset leaves the BIST's
  // outputs unknown until its first edge and the model counts an unknown CEN as a violation
  assign macro_clk = clk && macro_clock_on;

  // wires to the macro, transport delay; none in zero-delay mode, so the pins move at the clock edge
  always @(a) macro_a <= #(wire_delay) a;
  always @(cen) macro_cen <= #(wire_delay) cen;
  always @(wen) macro_wen <= #(wire_delay) wen;
  always @(d) macro_d <= #(wire_delay) d;
  always @(bwen) macro_bwen <= #(wire_delay) bwen;

  function automatic logic [15:0] merged(logic [15:0] old, logic [15:0] data, logic [15:0] mask);
    for (int bit_index = 0; bit_index < 16; bit_index++)
      merged[bit_index] = mask[bit_index] === 1'b1 ? old[bit_index] : mask[bit_index] === 1'b0 ? data[bit_index] : 1'bx;
  endfunction

  // reference sequence
  logic reference_write [0:ACCESSES-1];
  logic [3:0] reference_address [0:ACCESSES-1];
  logic [15:0] reference_data [0:ACCESSES-1];
  logic [15:0] reference_mask [0:ACCESSES-1];
  int references = 0;

  function automatic logic [15:0] checkerboard(int word);
    logic [15:0] value;
    for (int bit_index = 0; bit_index < 16; bit_index++) value[bit_index] = (word + bit_index) % 2;
    return value;
  endfunction

  task automatic expect_access(logic write, int word, logic [15:0] data, logic [15:0] mask = 16'h0000);
    reference_write[references] = write;
    reference_address[references] = word;
    reference_data[references] = data;
    reference_mask[references] = mask;
    references++;
  endtask

  task automatic expect_march(bit up, int reads, logic [15:0] read_data, bit write_last, logic [15:0] write_data);
    for (int step = 0; step < WORDS; step++) begin
      int word = up ? step : WORDS - 1 - step;
      repeat (reads) expect_access(1'b0, word, read_data);
      if (write_last) expect_access(1'b1, word, write_data);
    end
  endtask

  task automatic expect_background(bit write, bit inverse);
    for (int word = 0; word < WORDS; word++)
      expect_access(write, word, inverse ? ~checkerboard(word) : checkerboard(word));
  endtask

  initial begin
    expect_march(1, 0, 16'h0000, 1, 16'h0000);
    expect_march(1, 2, 16'h0000, 1, 16'hFFFF);
    expect_march(1, 2, 16'hFFFF, 1, 16'h0000);
    expect_march(0, 2, 16'h0000, 1, 16'hFFFF);
    expect_march(0, 2, 16'hFFFF, 1, 16'h0000);
    expect_march(1, 2, 16'h0000, 0, 16'h0000);
    expect_background(1, 0);
    expect_background(0, 0);
    expect_background(1, 1);
    expect_background(0, 1);
    expect_background(1, 0);
    expect_background(0, 0);
    for (int word = 0; word < WORDS; word++) begin
      expect_access(1'b1, word, ~checkerboard(word), 16'h5555);
      expect_access(1'b0, word, {16{word[0]}});
    end
    for (int word = 0; word < WORDS; word++) begin
      expect_access(1'b1, word, {16{!word[0]}}, 16'hAAAA);
      expect_access(1'b0, word, ~checkerboard(word));
    end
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
               || (!macro_wen && (macro_d !== reference_data[accesses] || macro_bwen !== reference_mask[accesses])))
        order_errors++;

      if (known) begin
        if (macro_wen) begin
          reads[macro_a]++;
          strobe = 1'b1;
          strobe_data = shadow[macro_a];
        end else begin
          writes[macro_a]++;
          shadow[macro_a] = merged(shadow[macro_a], macro_d, macro_bwen);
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

  // injected faults
  // each acts between the edges, on the access of the edge before (landed by then in both of the model's modes)
  // and on the access of the edge after (whose pins are settled by then)
  logic access_due = 1'b0, access_write;
  logic [3:0] access_address;
  logic [15:0] access_data, access_mask, previous;
  logic level;

  task automatic after_access();
    case (fault)
      // the cell cannot reach the level
      TRANSITION:
        if (access_write && access_address == fault_word && previous[fault_bit] === !level
            && model.mem[fault_word][fault_bit] === level)
          model.mem[fault_word][fault_bit] = !level;
      // the aggressor reaching the level sets the victim, in the same word or another
      COUPLING:
        if (access_write && access_address == fault_word && previous[fault_bit] === !level
            && model.mem[fault_word][fault_bit] === level)
          model.mem[victim_word][victim_bit] = victim_value[0];
      // a write of the word also reaches the victim word
      DECODER_ALSO:
        if (access_write && access_address == fault_word)
          model.mem[victim_word] = merged(model.mem[victim_word], access_data, access_mask);
      // a write of the word reaches the victim word instead
      DECODER_MOVED:
        if (access_write && access_address == fault_word) begin
          model.mem[victim_word] = merged(model.mem[victim_word], access_data, access_mask);
          model.mem[fault_word] = previous;
        end
      // the read returned the level, then the cell flips
      DECEPTIVE_READ:
        if (!access_write && access_address == fault_word && previous[fault_bit] === level)
          model.mem[fault_word][fault_bit] = !level;
      // a masked bit takes its data
      MASKED_WRITE:
        if (access_write && access_address == fault_word && access_mask[fault_bit] === 1'b1)
          model.mem[fault_word][fault_bit] = access_data[fault_bit];
      default: ;
    endcase
  endtask

  // a read that flips the cell, and returns the flipped value
  task automatic before_access();
    if (fault == DESTRUCTIVE_READ && !access_write && access_address == fault_word
        && model.mem[fault_word][fault_bit] === level)
      model.mem[fault_word][fault_bit] = !level;
  endtask

  always @(negedge macro_clk) begin
    if (access_due) after_access();
    access_due = macro_cen === 1'b0 && !$isunknown(macro_a) && !$isunknown(macro_wen);
    if (access_due) begin
      access_write = !macro_wen;
      access_address = macro_a;
      access_data = macro_d;
      access_mask = macro_bwen;
      previous = model.mem[macro_a];
      before_access();
    end
  end

  // outputs after every edge, read half a period later
  int edges = 0, done_edge = -1, unknown_outputs = 0, reset_errors = 0, status_changes = 0;
  logic watchdog = 1'b0;
  logic [44:0] outputs;
  logic [5:0] status, done_status;

  assign outputs = {a, cen, wen, d, bwen, done, pass, fail, fail_address};
  assign status = {pass, fail, fail_address};

  always @(negedge clk) begin
    edges++;
    if (edges > unknown_reset_edges) begin
      unknown_outputs += $countbits(outputs, 1'bx, 1'bz);
      if (edges <= unknown_reset_edges + RESET_EDGES
          && outputs !== {4'd0, 1'b1, 1'b1, 16'd0, 16'd0, 1'b0, 1'b0, 1'b0, 4'd0})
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
  logic caught;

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

  function automatic bit every_word_tested();
    for (int word = 0; word < WORDS; word++)
      if (reads[word] != READS_PER_WORD || writes[word] != WRITES_PER_WORD) return 0;
    return 1;
  endfunction

  task automatic finish();
    caught = !watchdog && done === 1'b1 && fail === 1'b1 && pass === 1'b0;
    if (flip_unknown) begin
      check(!watchdog && done === 1'b1 && fail !== 1'b0 && pass !== 1'b1,
            $sformatf("an unknown q at word %0d left done %b pass %b fail %b", flip_word, done, pass, fail));
    end else if (stuck_word >= 0 || flip_word >= 0) begin
      // with a stuck cell and a flip, the stuck cell fails first
      failing_word = stuck_word >= 0 ? stuck_word : flip_word;
      check(caught && fail_address === failing_word[3:0] && status_changes == 0,
            $sformatf("expected a fail at word %0d, got done %b pass %b fail %b fail_address %0d, %0d changes after done",
                      failing_word, done, pass, fail, fail_address, status_changes));
    end else if (fault != NO_FAULT) begin
      // a listed miss is reported and never checked
      if (!listed_miss)
        check(caught && status_changes == 0,
              $sformatf("%s fault not caught: done %b pass %b fail %b, %0d changes after done", fault_name, done, pass,
                        fail, status_changes));
    end else begin
      check(!watchdog, $sformatf("done within %0d cycles", WATCHDOG));
      check(pass === 1'b1 && fail === 1'b0, $sformatf("pass %b fail %b", pass, fail));
      check(status_changes == 0, $sformatf("pass, fail or fail_address changed %0d times after done", status_changes));
      check(unknown_strobes == 0, $sformatf("q unknown at %0d compare strobes", unknown_strobes));
      check(wrong_strobes == 0, $sformatf("q differs from the written word at %0d compare strobes", wrong_strobes));
      check(accesses == ACCESSES, $sformatf("%0d enabled cycles", accesses));
      check(every_word_tested(), $sformatf("every word read %0d times and written %0d times", READS_PER_WORD,
                                           WRITES_PER_WORD));
      check(order_errors == 0, $sformatf("%0d accesses out of order or with wrong data", order_errors));
    end
    if (unknown_reset_edges > 0) check(reset_errors == 0, $sformatf("reset values wrong after %0d edges", reset_errors));

    failures += model.violations;
    $display("bist case=%s failures=%0d violations=%0d unknown_outputs=%0d enabled_cycles=%0d words_tested=%0d done_cycle=%0d caught=%0d fail_address=%0d",
             name, failures, model.violations, unknown_outputs, accesses, words_tested(), done_edge, caught,
             caught ? int'(fail_address) : -1);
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
    void'($value$plusargs("fault=%s", fault_name));
    void'($value$plusargs("fault_word=%d", fault_word));
    void'($value$plusargs("fault_bit=%d", fault_bit));
    void'($value$plusargs("fault_value=%d", fault_value));
    void'($value$plusargs("victim_word=%d", victim_word));
    void'($value$plusargs("victim_bit=%d", victim_bit));
    void'($value$plusargs("victim_value=%d", victim_value));
    void'($value$plusargs("listed_miss=%d", listed_miss));
    zero_delay = $test$plusargs("nutsa_zero_delay");
    if (zero_delay) wire_delay = 0.0;
    level = fault_value[0];

    // Icarus 13 mishandles a case on a string
    if (fault_name == "transition") fault = TRANSITION;
    else if (fault_name == "coupling") fault = COUPLING;
    else if (fault_name == "decoder_also") fault = DECODER_ALSO;
    else if (fault_name == "decoder_moved") fault = DECODER_MOVED;
    else if (fault_name == "destructive_read") fault = DESTRUCTIVE_READ;
    else if (fault_name == "deceptive_read") fault = DECEPTIVE_READ;
    else if (fault_name == "masked_write") fault = MASKED_WRITE;
    else if (fault_name != "none") begin
      $display("error: no fault %s", fault_name);
      $finish;
    end

    // power-up, then reset
    rst_n = 1'bx;
    repeat (unknown_reset_edges) @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    macro_clock_on = 1'b1;
    repeat (RESET_EDGES - 1) @(negedge clk);
    rst_n = 1'b1;

    // a word that no write reaches keeps its power-up value, taken as 0
    if (fault == DECODER_MOVED) model.mem[fault_word] = 16'h0000;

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
