// ==========================================================================================
// daub_seq_syntax_error.sv  sequencer source that does not compile
// ==========================================================================================
module daub_seq (
  input  logic clk
  output logic en
);
endmodule
