`timescale 1ns / 1fs

module rules_tb;

  logic clk = 1'b0;
  logic [3:0] address = 4'd3;
  logic cen = 1'b0;
  logic wen = 1'b0;
  logic [15:0] data = 16'h1234;
  logic [15:0] mask = 16'h0000;
  logic [15:0] next_mask = 16'h0000;
  wire [15:0] q;
  // Icarus 13 mishandles a case on a string, so the cases are numbered
  integer number = 0;
  real high = 2.0;
  real low = 2.0;
  real hold = 0.15;
  real rise_time = 0.0, q_after = 0.0;

  nutsa_model dut (.CLK(clk), .A(address), .CEN(cen), .WEN(wen), .D(data), .BWEN(mask), .Q(q));

  always @(posedge clk) rise_time = $realtime;
  always @(q) q_after = $realtime - rise_time;

  // one clock cycle whose inputs move at change after its rising edge (negative: before it)
  // at a change of zero they move as a flip-flop's would, after everything that the edge triggers
  task automatic cycle(input real change, input logic next_cen, input logic next_wen, input logic [3:0] next_address,
                       input logic [15:0] next_data);
    if (change < 0.0) begin
      #(low + change);
      {cen, wen, address, data, mask} = {next_cen, next_wen, next_address, next_data, next_mask};
      #(-change) clk = 1'b1;
      #(high) clk = 1'b0;
    end else if (change == 0.0) begin
      #(low) clk = 1'b1;
      {cen, wen, address, data, mask} <= {next_cen, next_wen, next_address, next_data, next_mask};
      #(high) clk = 1'b0;
    end else begin
      #(low) clk = 1'b1;
      #(change);
      {cen, wen, address, data, mask} = {next_cen, next_wen, next_address, next_data, next_mask};
      #(high - change) clk = 1'b0;
    end
  endtask

  task automatic report();
    #(4.0);
    $display("rules case=%0d violations=%0d q=%h word3=%h word5=%h unknown_words=%0d q_after=%0.3f", number,
             dut.violations, q, dut.mem[3], dut.mem[5], unknown_words(), q_after);
    $finish;
  endtask

  function automatic int unknown_words();
    int count = 0;
    for (int word = 0; word < 16; word++) if ($isunknown(dut.mem[word])) count++;
    return count;
  endfunction

  initial begin
    void'($value$plusargs("case=%d", number));
    void'($value$plusargs("hold=%f", hold));

    // every case writes word 3 and word 5 first, at the published hold
    cycle(hold, 1'b0, 1'b0, 4'd5, 16'hABCD);
    cycle(hold, 1'b0, 1'b1, 4'd3, 16'h0000);

    case (number)
      // a read of word 3, inputs moved exactly one hold time after the edge
      0: cycle(hold, 1'b1, 1'b1, 4'd3, 16'h0000);
      // A moves 0.05 ns before a read's edge
      1: cycle(-0.05, 1'b0, 1'b1, 4'd5, 16'h0000);
      // CEN rises 0.05 ns before the edge, so the macro may still start an access
      2: cycle(-0.05, 1'b1, 1'b1, 4'd3, 16'h0000);
      // CEN falls 0.05 ns after a deselected edge, while the input latch is still open
      3: begin
        cycle(0.15, 1'b1, 1'b1, 4'd3, 16'h0000);
        cycle(0.05, 1'b0, 1'b1, 4'd3, 16'h0000);
      end
      // WEN moves 0.05 ns after a read's edge, so the macro may write word 3
      4: cycle(0.05, 1'b0, 1'b0, 4'd3, 16'h0000);
      // a high phase of 0.9 ns, shorter than the read's decision
      5: begin
        high = 0.9;
        cycle(0.15, 1'b1, 1'b1, 4'd3, 16'h0000);
        high = 2.0;
      end
      // a low phase of 0.1 ns before a read, too short to restore the bitlines
      6: begin
        cycle(0.15, 1'b0, 1'b1, 4'd3, 16'h0000);
        low = 0.1;
        cycle(0.15, 1'b1, 1'b1, 4'd3, 16'h0000);
        low = 2.0;
      end
      // a write of word 3 with a high phase of 0.3 ns, before its wordline has risen
      7: begin
        cycle(0.15, 1'b0, 1'b0, 4'd3, 16'h4321);
        high = 0.3;
        cycle(0.15, 1'b1, 1'b1, 4'd3, 16'h0000);
        high = 2.0;
      end
      // a read of word 5 whose address moves exactly one setup time before the edge and one hold time after it
      8: begin
        #(low - 0.10) address = 4'd5;
        #(0.10) clk = 1'b1;
        #(0.15) {cen, wen, address} = {1'b1, 1'b1, 4'd3};
        #(high - 0.15) clk = 1'b0;
      end
      // a masked write of word 5 whose inputs all move exactly one setup time before the edge and one hold time after
      9: begin
        #(low - 0.10) {wen, address, data, mask} = {1'b0, 4'd5, 16'h5A5A, 16'hFF00};
        #(0.10) clk = 1'b1;
        #(0.15) {cen, wen, address, data, mask} = {1'b0, 1'b1, 4'd5, 16'h0000, 16'h0000};
        #(high - 0.15) clk = 1'b0;
      end
      // word 3 written with its high byte masked
      10: begin
        next_mask = 16'hFF00;
        cycle(0.15, 1'b0, 1'b0, 4'd3, 16'h4321);
        next_mask = 16'h0000;
        cycle(0.15, 1'b0, 1'b1, 4'd3, 16'h0000);
      end
      // word 3 written with bit 0 of the mask unknown
      11: begin
        next_mask = 16'h000x;
        cycle(0.15, 1'b0, 1'b0, 4'd3, 16'h4321);
        next_mask = 16'h0000;
        cycle(0.15, 1'b1, 1'b1, 4'd3, 16'h0000);
      end
      // the mask moves 0.05 ns after a write's edge
      12: begin
        cycle(0.15, 1'b0, 1'b0, 4'd3, 16'h4321);
        next_mask = 16'hFFFF;
        cycle(0.05, 1'b0, 1'b0, 4'd3, 16'h4321);
      end
      // a read whose address is unknown
      13: begin
        #(low - 0.5) address = 4'bxxxx;
        #(0.5) clk = 1'b1;
        #(hold) {cen, address} = {1'b1, 4'd3};
        #(high - hold) clk = 1'b0;
      end
      default: $display("error: no case %0d", number);
    endcase
    cycle(hold, 1'b1, 1'b1, 4'd3, 16'h0000);
    report();
  end

endmodule
