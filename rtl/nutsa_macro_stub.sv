// black box of the macro for synthesis and place and route; simulation takes rtl/nutsa_model.sv
(* blackbox *)
module nutsa_macro (
  input  logic        CLK,
  input  logic [3:0]  A,
  input  logic        CEN,
  input  logic        WEN,
  input  logic [15:0] D,
  input  logic [15:0] BWEN,
  output logic [15:0] Q
);
endmodule
