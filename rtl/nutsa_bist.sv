module nutsa_bist (
  input  logic        clk,
  input  logic        rst_n,
  output logic [3:0]  a,
  output logic        cen,
  output logic        wen,
  output logic [15:0] d,
  output logic [15:0] bwen,
  input  logic [15:0] q,
  output logic        done,
  output logic        pass,
  output logic        fail,
  output logic [3:0]  fail_address
);

  localparam logic [3:0] LAST_WORD = 4'd15;

  // march c- elements with every read repeated, the checkerboard, its inverse and the checkerboard again, then the
  // masked writes
  localparam logic [3:0] WRITE_ZERO = 4'd0;
  localparam logic [3:0] UP_ZERO_ONE = 4'd1;
  localparam logic [3:0] UP_ONE_ZERO = 4'd2;
  localparam logic [3:0] DOWN_ZERO_ONE = 4'd3;
  localparam logic [3:0] DOWN_ONE_ZERO = 4'd4;
  localparam logic [3:0] READ_ZERO = 4'd5;
  localparam logic [3:0] WRITE_CHECKER = 4'd6;
  localparam logic [3:0] READ_CHECKER = 4'd7;
  localparam logic [3:0] WRITE_INVERSE = 4'd8;
  localparam logic [3:0] READ_INVERSE = 4'd9;
  localparam logic [3:0] REWRITE_CHECKER = 4'd10;
  localparam logic [3:0] REREAD_CHECKER = 4'd11;
  localparam logic [3:0] MASK_EVEN = 4'd12;
  localparam logic [3:0] MASK_ODD = 4'd13;
  localparam logic [3:0] FINISHED = 4'd14;

  logic [3:0] element, word;
  logic [1:0] step;  // the access within a word's element

  logic down, reading, word_done, element_done;
  logic [1:0] last_step;
  logic parity;
  logic even, odd;  // every pattern sets all even bits alike and all odd bits alike
  logic mask_even, mask_odd;
  logic [3:0] next_first_word;

  logic last_access;
  logic check, check_last, compare, compare_last;
  logic [3:0] check_address, compare_address;
  logic [15:0] check_expected, compare_expected, q_taken;
  logic mismatch, fail_next, done_next;

  // present access
  assign parity = word[0];

  always_comb begin
    down = 1'b0;
    last_step = 2'd0;
    reading = 1'b1;
    even = 1'b0;
    odd = 1'b0;
    case (element)
      WRITE_ZERO: reading = 1'b0;
      UP_ZERO_ONE, DOWN_ZERO_ONE: begin
        down = element == DOWN_ZERO_ONE;
        last_step = 2'd2;
        reading = step != 2'd2;
        even = !reading;
        odd = !reading;
      end
      UP_ONE_ZERO, DOWN_ONE_ZERO: begin
        down = element == DOWN_ONE_ZERO;
        last_step = 2'd2;
        reading = step != 2'd2;
        even = reading;
        odd = reading;
      end
      READ_ZERO: last_step = 2'd1;
      WRITE_CHECKER, READ_CHECKER, REWRITE_CHECKER, REREAD_CHECKER: begin
        reading = element == READ_CHECKER || element == REREAD_CHECKER;
        even = parity;
        odd = !parity;
      end
      WRITE_INVERSE, READ_INVERSE: begin
        reading = element == READ_INVERSE;
        even = !parity;
        odd = parity;
      end
      // write the inverse over the checkerboard with the even bits masked, then read the word, now solid
      MASK_EVEN: begin
        last_step = 2'd1;
        reading = step == 2'd1;
        even = reading ? parity : !parity;
        odd = parity;
      end
      // write the inverse of the solid word with the odd bits masked, then read the inverse checkerboard
      MASK_ODD: begin
        last_step = 2'd1;
        reading = step == 2'd1;
        even = !parity;
        odd = reading ? parity : !parity;
      end
      default: ;
    endcase
  end

  assign mask_even = element == MASK_EVEN;
  assign mask_odd = element == MASK_ODD;

  // sequencing
  assign word_done = step == last_step;
  assign element_done = word_done && word == (down ? 4'd0 : LAST_WORD);
  assign next_first_word = (element == UP_ONE_ZERO || element == DOWN_ZERO_ONE) ? LAST_WORD : 4'd0;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      element <= WRITE_ZERO;
      word <= 4'd0;
      step <= 2'd0;
    end else if (element != FINISHED) begin
      step <= word_done ? 2'd0 : step + 2'd1;
      if (element_done) begin
        element <= element + 4'd1;
        word <= next_first_word;
      end else if (word_done) begin
        word <= down ? word - 4'd1 : word + 4'd1;
      end
    end
  end

  // macro pins
  // d carries the expected word during a read, which the macro ignores, so the compare stage takes it from there
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      a <= 4'd0;
      cen <= 1'b1;
      wen <= 1'b1;
      d <= 16'd0;
      bwen <= 16'd0;
      last_access <= 1'b0;
    end else begin
      cen <= element == FINISHED;
      last_access <= element == MASK_ODD && element_done;
      if (element != FINISHED) begin
        a <= word;
        wen <= reading;
        d <= {8{odd, even}};
        bwen <= {8{mask_odd, mask_even}};
      end else begin
        wen <= 1'b1;
      end
    end
  end

  // compare two cycles after the macro takes a read, on q as registered one cycle after it
  // the mismatch is written without an if, so an unknown q makes fail unknown in simulation
  assign mismatch = compare & (q_taken != compare_expected);
  assign fail_next = fail | mismatch;
  assign done_next = done | compare_last;

  always_ff @(posedge clk) q_taken <= q;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      check <= 1'b0;
      check_last <= 1'b0;
      check_address <= 4'd0;
      check_expected <= 16'd0;
      compare <= 1'b0;
      compare_last <= 1'b0;
      compare_address <= 4'd0;
      compare_expected <= 16'd0;
      done <= 1'b0;
      pass <= 1'b0;
      fail <= 1'b0;
      fail_address <= 4'd0;
    end else begin
      check <= !cen && wen;
      check_last <= last_access;
      check_address <= a;
      check_expected <= d;
      compare <= check;
      compare_last <= check_last;
      compare_address <= check_address;
      compare_expected <= check_expected;
      fail <= fail_next;
      fail_address <= (mismatch & !fail) ? compare_address : fail_address;
      done <= done_next;
      pass <= done_next & !fail_next;
    end
  end

endmodule
