module nutsa_bist (
  input  logic        clk,
  input  logic        rst_n,
  output logic [3:0]  a,
  output logic        cen,
  output logic        wen,
  output logic [15:0] d,
  input  logic [15:0] q,
  output logic        done,
  output logic        pass,
  output logic        fail,
  output logic [3:0]  fail_address
);

  localparam logic [3:0] LAST_WORD = 4'd15;

  // march c- elements, then the checkerboard and its inverse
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
  localparam logic [3:0] FINISHED = 4'd10;

  logic [3:0] element, word;
  logic second;  // the write of an r, w element

  logic paired, down, reading, fill, word_done, element_done;
  logic [15:0] checkerboard, data;
  logic [3:0] next_first_word;

  logic last_access;
  logic check, check_last;
  logic [3:0] check_address;
  logic [15:0] expected;
  logic mismatch, fail_next, done_next;

  // present access
  always_comb begin
    paired = 1'b0;
    down = 1'b0;
    reading = 1'b0;
    fill = 1'b0;
    case (element)
      UP_ZERO_ONE:    begin paired = 1'b1; reading = !second; fill = second; end
      UP_ONE_ZERO:    begin paired = 1'b1; reading = !second; fill = !second; end
      DOWN_ZERO_ONE:  begin paired = 1'b1; down = 1'b1; reading = !second; fill = second; end
      DOWN_ONE_ZERO:  begin paired = 1'b1; down = 1'b1; reading = !second; fill = !second; end
      READ_ZERO, READ_CHECKER, READ_INVERSE: reading = 1'b1;
      default: ;
    endcase
  end

  assign checkerboard = {8{!word[0], word[0]}};

  always_comb begin
    case (element)
      WRITE_CHECKER, READ_CHECKER: data = checkerboard;
      WRITE_INVERSE, READ_INVERSE: data = ~checkerboard;
      default: data = {16{fill}};
    endcase
  end

  // sequencing
  assign word_done = !paired || second;
  assign element_done = word_done && word == (down ? 4'd0 : LAST_WORD);
  assign next_first_word = (element == UP_ONE_ZERO || element == DOWN_ZERO_ONE) ? LAST_WORD : 4'd0;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      element <= WRITE_ZERO;
      word <= 4'd0;
      second <= 1'b0;
    end else if (element != FINISHED) begin
      second <= paired && !second;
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
      last_access <= 1'b0;
    end else begin
      cen <= element == FINISHED;
      last_access <= element == READ_INVERSE && element_done;
      if (element != FINISHED) begin
        a <= word;
        wen <= reading;
        d <= data;
      end else begin
        wen <= 1'b1;
      end
    end
  end

  // compare one cycle after the macro takes a read
  // the mismatch is written without an if, so an unknown q makes fail unknown in simulation
  assign mismatch = check & (q != expected);
  assign fail_next = fail | mismatch;
  assign done_next = done | check_last;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      check <= 1'b0;
      check_last <= 1'b0;
      check_address <= 4'd0;
      expected <= 16'd0;
      done <= 1'b0;
      pass <= 1'b0;
      fail <= 1'b0;
      fail_address <= 4'd0;
    end else begin
      check <= !cen && wen;
      check_last <= last_access;
      check_address <= a;
      expected <= d;
      fail <= fail_next;
      fail_address <= (mismatch & !fail) ? check_address : fail_address;
      done <= done_next;
      pass <= done_next & !fail_next;
    end
  end

endmodule
