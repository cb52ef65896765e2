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
  logic        take;
  logic [15:0] counts_even;
  logic [15:0] counts_odd;
  logic [3:0]  groups_even [4];
  logic [3:0]  groups_odd  [4];
  logic [5:0]  sum_even;
  logic [5:0]  sum_odd;
  logic [1:0]  counting;
  logic [3:0]  finishing;

  // even and odd positions
  always_comb begin
    for (int index = 0; index < 32; index++) begin
      even_bits[index] = word[2 * index];
      odd_bits[index]  = word[2 * index + 1];
    end
  end

  // ones in each byte
  rx_count_groups #(.GROUPS(4)) even_groups (
    .bits   (even_bits),
    .counts (counts_even)
  );

  rx_count_groups #(.GROUPS(4)) odd_groups (
    .bits   (odd_bits),
    .counts (counts_odd)
  );

  // words counted
  assign take = busy && !settling && word_valid && !start;

  // count pipeline
  // A word's ones are counted in groups of eight, summed, then added, one
  // step a clock, because the whole count misses a clk312 cycle at the
  // slow corner. done follows once the last word's sum is in both counts.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      for (int group = 0; group < 4; group++) begin
        groups_even[group] <= '0;
        groups_odd[group]  <= '0;
      end
      sum_even  <= '0;
      sum_odd   <= '0;
      counting  <= '0;
      finishing <= '0;
    end else begin
      for (int group = 0; group < 4; group++) begin
        groups_even[group] <= counts_even[4 * group +: 4];
        groups_odd[group]  <= counts_odd[4 * group +: 4];
      end
      sum_even  <= {2'd0, groups_even[0]} + {2'd0, groups_even[1]}
                 + {2'd0, groups_even[2]} + {2'd0, groups_even[3]};
      sum_odd   <= {2'd0, groups_odd[0]} + {2'd0, groups_odd[1]}
                 + {2'd0, groups_odd[2]} + {2'd0, groups_odd[3]};
      counting  <= start ? 2'b00 : {counting[0], take};
      finishing <= start ? 4'b0000 : {finishing[2:0], take && remaining == 16'd1};
    end
  end

  // counts
  rx_accumulator #(.WIDTH(21), .ADDEND_WIDTH(6)) even_count (
    .clock   (clock),
    .reset_n (reset_n),
    .clear   (start),
    .add     (counting[1]),
    .addend  (sum_even),
    .value   (ones_even)
  );

  rx_accumulator #(.WIDTH(21), .ADDEND_WIDTH(6)) odd_count (
    .clock   (clock),
    .reset_n (reset_n),
    .clear   (start),
    .add     (counting[1]),
    .addend  (sum_odd),
    .value   (ones_odd)
  );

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
    end else begin
      done <= finishing[3];
      if (start) begin
        busy      <= 1'b1;
        settling  <= 1'b1;
        remaining <= SETTLE;
      end else if (busy && word_valid) begin
        if (settling) begin
          if (remaining == 16'd1) begin
            settling  <= 1'b0;
            remaining <= (word_count == 16'd0) ? 16'd1 : word_count;
          end else begin
            remaining <= remaining - 16'd1;
          end
        end else begin
          remaining <= remaining - 16'd1;
          if (remaining == 16'd1) busy <= 1'b0;
        end
      end
    end
  end

endmodule
