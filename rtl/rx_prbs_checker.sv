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
  logic [31:0] counts;
  logic [3:0]  groups [8];
  logic [5:0]  halves [2];
  logic [6:0]  word_errors;
  logic        word_clean;
  logic        word_lost;
  logic [2:0]  in_flight;
  logic        counted;
  logic        seeded;
  logic        reseed;
  logic        load;
  logic        compare;
  logic        add;
  logic [6:0]  addend;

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
  // A word is counted four clocks after it is compared, on the clock that
  // takes the next word but one. A re-seed loads from that word, and the
  // word between, compared against the old seed, is dropped on its way.
  assign reseed  = counted && (locked ? word_lost : !word_clean);
  assign load    = enable && word_valid && (!seeded || reseed);
  assign compare = enable && word_valid && seeded && !reseed;

  // errors in each byte
  rx_count_groups #(.GROUPS(8)) byte_errors (
    .bits   (mismatch),
    .counts (counts)
  );

  // compare and count
  // The count of a word's errors takes three clocks after the compare:
  // groups of eight, halves, the word and its two verdicts. A clk312 cycle
  // holds one of them at the slow corner.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      mismatch    <= '0;
      for (int group = 0; group < 8; group++) groups[group] <= '0;
      halves[0]   <= '0;
      halves[1]   <= '0;
      word_errors <= '0;
      word_clean  <= 1'b0;
      word_lost   <= 1'b0;
      in_flight   <= '0;
      counted     <= 1'b0;
    end else begin
      if (compare) mismatch <= word ^ pattern;
      for (int group = 0; group < 8; group++) groups[group] <= counts[4 * group +: 4];
      for (int half = 0; half < 2; half++)
        halves[half] <= {2'd0, groups[4 * half]} + {2'd0, groups[4 * half + 1]}
                      + {2'd0, groups[4 * half + 2]} + {2'd0, groups[4 * half + 3]};
      word_errors <= {1'b0, halves[0]} + {1'b0, halves[1]};
      word_clean  <= halves[0] == 6'd0 && halves[1] == 6'd0;
      word_lost   <= {1'b0, halves[0]} + {1'b0, halves[1]} > LOCK_LOST;
      if (clear || !enable) begin
        in_flight <= '0;
        counted   <= 1'b0;
      end else begin
        in_flight <= {in_flight[1:0] & {!reseed, 1'b1}, compare};
        counted   <= in_flight[2];
      end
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
      if (load) seeded <= 1'b1;
      if (counted) locked <= !reseed;
    end
  end

  // counts since clear, saturating, one clock after the decision
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      add    <= 1'b0;
      addend <= '0;
    end else begin
      add    <= counted && locked && enable && !clear;
      addend <= word_errors;
    end
  end

  rx_accumulator #(.WIDTH(32), .ADDEND_WIDTH(7)) error_count (
    .clock   (clock),
    .reset_n (reset_n),
    .clear   (clear),
    .add     (add),
    .addend  (addend),
    .value   (errors)
  );

  rx_accumulator #(.WIDTH(32), .ADDEND_WIDTH(1)) word_count (
    .clock   (clock),
    .reset_n (reset_n),
    .clear   (clear),
    .add     (add),
    .addend  (1'b1),
    .value   (words)
  );

endmodule
