`timescale 1ns / 1ps

// a register-transfer design's view: inputs from flip-flops on the same edge, zero-delay mode
module wrapper_tb;

  logic        clk = 0;
  logic [3:0]  a = 0;
  logic        cen = 1, wen = 1;
  logic [15:0] d = 0, bwen = 0;
  logic [15:0] q;

  nutsa_macro macro (.CLK(clk), .A(a), .CEN(cen), .WEN(wen), .D(d), .BWEN(bwen), .Q(q));

  always #2 clk = ~clk;

  task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data, mask);
    @(posedge clk);
    cen <= 0;
    wen <= ~write;
    a <= address;
    d <= data;
    bwen <= mask;
  endtask

  initial begin
    access(1, 4'd9, 16'h1234, 16'h0000);
    access(1, 4'd9, 16'hffff, 16'hff00);
    access(0, 4'd9, 16'h0000, 16'h0000);
    @(posedge clk);
    cen <= 1;
    #1;
    $display("wrapper q=%h", q);
    $finish;
  end

endmodule
