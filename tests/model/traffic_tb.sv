`timescale 1ns / 1fs

module traffic_tb;

  localparam int WORDS = 16;

  logic clk = 1'b0;
  logic [3:0] address, address_pin;
  logic cen = 1'b1, cen_pin;
  logic wen = 1'b1, wen_pin;
  logic [15:0] data, data_pin;
  wire [15:0] q;

  real period = 4.0;
  real arrival = 0.5;
  integer cycles = 100000;
  integer seed = 1;

  logic [15:0] reference [0:WORDS-1];
  logic [WORDS-1:0] written = '0;
  logic check = 1'b0;
  logic [15:0] expected;
  integer reads = 0, writes = 0, idles = 0, mismatches = 0, unknown = 0;

  // the inputs arrive after the hold time, as a flow would place them
  assign #(arrival) address_pin = address;
  assign #(arrival) cen_pin = cen;
  assign #(arrival) wen_pin = wen;
  assign #(arrival) data_pin = data;

  nutsa_model dut (.CLK(clk), .A(address_pin), .CEN(cen_pin), .WEN(wen_pin), .D(data_pin), .BWEN(16'h0000), .Q(q));

  initial begin
    void'($value$plusargs("period=%f", period));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("seed=%d", seed));
    address = 4'd0;
    data = 16'd0;

    for (int cycle = 0; cycle < cycles; cycle++) begin
      #(period / 2) clk = 1'b1;

      // the previous read's Q, one cycle after its edge
      if (check) begin
        if ($isunknown(q)) unknown++;
        else if (q !== expected) mismatches++;
      end
      check = 1'b0;

      // the access taken at this edge
      if (!cen_pin && !wen_pin) begin
        reference[address_pin] = data_pin;
        written[address_pin] = 1'b1;
      end else if (!cen_pin && written[address_pin]) begin
        check = 1'b1;
        expected = reference[address_pin];
      end

      // the next access: a tenth deselected, the rest reads and writes
      cen = $unsigned($random(seed)) % 10 == 0;
      wen = $unsigned($random(seed)) % 2;
      address = $unsigned($random(seed)) % WORDS;
      data = $random(seed);
      if (cen) idles++;
      else if (wen) reads++;
      else writes++;

      #(period / 2) clk = 1'b0;
    end

    $display("traffic cycles=%0d reads=%0d writes=%0d idles=%0d mismatches=%0d unknown=%0d violations=%0d",
             cycles, reads, writes, idles, mismatches, unknown, dut.violations);
    $finish;
  end

endmodule
