`timescale 1ns / 1fs

module model_access;

  // word 15 of the checkerboard, which the transistor read finds
  localparam logic [15:0] STORED = 16'h5555;

  logic clk = 1'b0;
  logic [3:0] address = 4'd15;
  logic cen = 1'b0;
  logic wen = 1'b0;
  logic [15:0] data = STORED;
  wire [15:0] q;
  real period = 4.0;
  real hold = 0.15;
  real rise;
  real settled = -1.0;

  nutsa_model dut (.CLK(clk), .A(address), .CEN(cen), .WEN(wen), .D(data), .BWEN(16'h0000), .Q(q));

  always @(q) if (q === STORED) settled = $realtime;

  initial begin
    void'($value$plusargs("period=%f", period));

    // write at 2 ns, read one period later
    #(2.0 - period / 2);
    repeat (2) begin
      clk = 1'b0;
      #(period / 2) clk = 1'b1;
      rise = $realtime;
      #(hold) wen = 1'b1;
      #(period / 2 - hold) clk = 1'b0;
    end

    #(period / 2);
    if (settled < 0.0) $display("error: Q never read %h", STORED);
    else $display("access_ns = %0.6f", settled - rise);
    $display("split_mv = %0.6f", dut.split_mv);
    $display("violations = %0d", dut.violations);
    $finish;
  end

endmodule
