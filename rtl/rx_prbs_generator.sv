// ------------------------------------------------------------------
// rx_prbs_generator.sv: PRBS7 and PRBS31, 64 bits a step
// ------------------------------------------------------------------
module rx_prbs_generator (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        prbs31,
  input  logic        load,
  input  logic [30:0] seed,
  input  logic        advance,
  output logic [63:0] pattern
);

  // history[30] is the latest bit; PRBS7 uses its top seven bits only
  logic [30:0] history;

  // b[n] = b[n-6] ^ b[n-7] (x^7 + x^6 + 1) or b[n-28] ^ b[n-31] (x^31 + x^28 + 1)
  // Each pattern is a flat XOR of history bits, selected once at the end,
  // so that synthesis does not chain 64 multiplexers.
  function automatic logic [63:0] extend(input logic [30:0] past, input int near, input int far);
    logic [94:0] bits;
    bits = {64'd0, past};
    for (int index = 31; index < 95; index++) bits[index] = bits[index - near] ^ bits[index - far];
    return bits[94:31];
  endfunction

  assign pattern = prbs31 ? extend(history, 28, 31) : extend(history, 6, 7);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)     history <= '0;
    else if (load)    history <= seed;
    else if (advance) history <= pattern[63:33];
  end

endmodule
