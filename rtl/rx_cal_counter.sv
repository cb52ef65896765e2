// ------------------------------------------------------------------
// rx_cal_counter.sv: ones on even and odd word positions
// ------------------------------------------------------------------
module rx_cal_counter #(
  parameter int SETTLE_WORDS = 8
) (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,
  input  logic [15:0] word_count,
  input  logic [63:0] word,
  input  logic        word_valid,
  output logic        done,
  output logic [20:0] ones_even,
  output logic [20:0] ones_odd
);

  localparam logic [15:0] SETTLE = 16'(SETTLE_WORDS);

  logic        busy;
  logic        settling;
  logic [15:0] remaining;
  logic [31:0] even_bits;
  logic [31:0] odd_bits;

  // even and odd positions
  always_comb begin
    for (int index = 0; index < 32; index++) begin
      even_bits[index] = word[2 * index];
      odd_bits[index]  = word[2 * index + 1];
    end
  end

  function automatic logic [5:0] count_ones(input logic [31:0] bits);
    logic [5:0] total;
    total = '0;
    for (int index = 0; index < 32; index++) total = total + {5'd0, bits[index]};
    return total;
  endfunction

  // settle, then count
  // The first words after a start still carry the codes of the step before:
  // the change crosses to the analog outputs on pclk and through the demux.
  // word_count is held by the sequencer from start until done.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      busy      <= 1'b0;
      settling  <= 1'b0;
      remaining <= '0;
      done      <= 1'b0;
      ones_even <= '0;
      ones_odd  <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy      <= 1'b1;
        settling  <= 1'b1;
        remaining <= SETTLE;
        ones_even <= '0;
        ones_odd  <= '0;
      end else if (busy && word_valid) begin
        if (settling) begin
          if (remaining == 16'd1) begin
            settling  <= 1'b0;
            remaining <= (word_count == 16'd0) ? 16'd1 : word_count;
          end else begin
            remaining <= remaining - 16'd1;
          end
        end else begin
          ones_even <= ones_even + {15'd0, count_ones(even_bits)};
          ones_odd  <= ones_odd  + {15'd0, count_ones(odd_bits)};
          remaining <= remaining - 16'd1;
          if (remaining == 16'd1) begin
            busy <= 1'b0;
            done <= 1'b1;
          end
        end
      end
    end
  end

endmodule
