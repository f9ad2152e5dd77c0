// the macro's cell name for a user's simulation; synthesis takes rtl/nutsa_macro_stub.sv instead
module nutsa_macro (
  input  logic        CLK,
  input  logic [3:0]  A,
  input  logic        CEN,
  input  logic        WEN,
  input  logic [15:0] D,
  input  logic [15:0] BWEN,
  output logic [15:0] Q
);

  nutsa_model model (.CLK, .A, .CEN, .WEN, .D, .BWEN, .Q);

endmodule
