// ==========================================================================================
// daub_seq_cosim.sv  sequencer with one input and one output vector
// ==========================================================================================
`timescale 1ns / 1ps

module daub_seq_cosim (
  input  logic [3:0]  inputs,
  output logic [13:0] outputs
);

  logic       en, test, busy, done, serial_out, serial_valid;
  logic [3:0] code, result;

  daub_seq sequencer (
    .clk          (inputs[3]),
    .rst_n        (inputs[2]),
    .start        (inputs[1]),
    .flag         (inputs[0]),
    .en           (en),
    .test         (test),
    .code         (code),
    .busy         (busy),
    .done         (done),
    .serial_out   (serial_out),
    .serial_valid (serial_valid),
    .result       (result)
  );

  assign outputs = {en, test, code, busy, done, serial_out, serial_valid, result};

endmodule
