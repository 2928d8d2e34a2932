// ==========================================================================================
// daub_seq.sv  production-test sequencer, trip-code binary search
// ==========================================================================================
`timescale 1ns / 1ps

module daub_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       flag,
  output logic       en,
  output logic       test,
  output logic [3:0] code,
  output logic       busy,
  output logic       done,
  output logic       serial_out,
  output logic       serial_valid,
  output logic [3:0] result
);

  typedef enum logic [1:0] {IDLE, WAKE, SEARCH, SHIFT} state_type;

  state_type  state;
  logic [1:0] count;
  logic [3:0] trial;
  logic [3:0] decided;

  // A flag of 1 means V_fb is below the trial threshold, so the trial bit is cleared
  assign decided = flag ? code & ~trial : code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      count        <= '0;
      trial        <= '0;
      en           <= 1'b0;
      test         <= 1'b0;
      code         <= '0;
      busy         <= 1'b0;
      done         <= 1'b0;
      serial_out   <= 1'b0;
      serial_valid <= 1'b0;
      result       <= '0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            en    <= 1'b1;
            test  <= 1'b1;
            busy  <= 1'b1;
            done  <= 1'b0;
            count <= '0;
            state <= WAKE;
          end

        // Two clocks from en to the first trial code: flag is valid within 1 us of enable
        WAKE: begin
          count <= count + 1'b1;
          if (count == 2'd1) begin
            code  <= 4'b1000;
            trial <= 4'b1000;
            state <= SEARCH;
          end
        end

        // flag answers the code set at the previous edge and is timed as an input. Only the
        // trial's own bit takes it (code, or result on the last decision); a flag caught while
        // it changes, with V_fb near the trip, gives a code within one.
        SEARCH:
          if (trial[0]) begin
            en           <= 1'b0;
            test         <= 1'b0;
            code         <= '0;
            result       <= decided;
            serial_out   <= code[3];
            serial_valid <= 1'b1;
            count        <= '0;
            state        <= SHIFT;
          end else begin
            code  <= decided | trial >> 1;
            trial <= trial >> 1;
          end

        // Result out MSB first, one bit a clock while serial_valid is high
        SHIFT: begin
          count <= count + 1'b1;
          if (count == 2'd3) begin
            serial_out   <= 1'b0;
            serial_valid <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b1;
            state        <= IDLE;
          end else begin
            serial_out <= result[2'd2 - count];
          end
        end
      endcase
    end
  end

endmodule
