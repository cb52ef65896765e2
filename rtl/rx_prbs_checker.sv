// ------------------------------------------------------------------
// rx_prbs_checker.sv: self-seeding PRBS checker with error counts
// ------------------------------------------------------------------
module rx_prbs_checker (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        enable,
  input  logic        prbs31,
  input  logic        clear,
  input  logic [63:0] word,
  input  logic        word_valid,
  output logic [31:0] errors,
  output logic [31:0] words,
  output logic        locked
);

  localparam logic [6:0] LOCK_LOST = 7'd16;   // more errors in one word re-seed

  logic [63:0] pattern;
  logic [63:0] mismatch;
  logic        compared;
  logic [6:0]  word_errors;
  logic        counted;
  logic        seeded;
  logic        reseed;
  logic        load;
  logic        compare;
  logic [32:0] errors_sum;

  // pattern
  rx_prbs_generator generator (
    .clock   (clock),
    .reset_n (reset_n),
    .prbs31  (prbs31),
    .load    (load),
    .seed    (word[63:33]),
    .advance (compare),
    .pattern (pattern)
  );

  // lock decision on the counted word
  // Words come every second cycle, so the count of one word is ready when
  // the next word is taken and a re-seed loads from that next word.
  assign reseed  = counted && (locked ? (word_errors > LOCK_LOST) : (word_errors != 7'd0));
  assign load    = enable && word_valid && (!seeded || reseed);
  assign compare = enable && word_valid && seeded && !reseed;

  // error count of one word
  function automatic logic [6:0] count_ones(input logic [63:0] bits);
    logic [6:0] total;
    total = '0;
    for (int index = 0; index < 64; index++) total = total + {6'd0, bits[index]};
    return total;
  endfunction

  assign errors_sum = {1'b0, errors} + {26'd0, word_errors};

  // compare and count
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      mismatch    <= '0;
      compared    <= 1'b0;
      word_errors <= '0;
      counted     <= 1'b0;
    end else begin
      compared <= compare && !clear;
      counted  <= compared && enable && !clear;
      if (compare)  mismatch    <= word ^ pattern;
      if (compared) word_errors <= count_ones(mismatch);
    end
  end

  // seed and lock
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      seeded <= 1'b0;
      locked <= 1'b0;
    end else if (clear || !enable) begin
      seeded <= 1'b0;
      locked <= 1'b0;
    end else begin
      if (load)        seeded <= 1'b1;
      else if (reseed) seeded <= 1'b0;
      if (counted) locked <= !reseed;
    end
  end

  // counts since clear, saturating
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      errors <= '0;
      words  <= '0;
    end else if (clear) begin
      errors <= '0;
      words  <= '0;
    end else if (counted && locked && enable) begin
      errors <= errors_sum[32] ? 32'hFFFF_FFFF : errors_sum[31:0];
      if (words != 32'hFFFF_FFFF) words <= words + 32'd1;
    end
  end

endmodule
