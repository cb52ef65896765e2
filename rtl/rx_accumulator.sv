// ------------------------------------------------------------------
// rx_accumulator.sv: saturating count with a pipelined carry
// ------------------------------------------------------------------
module rx_accumulator #(
  parameter int WIDTH        = 32,
  parameter int ADDEND_WIDTH = 7,
  parameter int LOW_WIDTH    = 8
) (
  input  logic                    clock,
  input  logic                    reset_n,
  input  logic                    clear,
  input  logic                    add,
  input  logic [ADDEND_WIDTH-1:0] addend,
  output logic [WIDTH-1:0]        value
);

  localparam int HIGH_WIDTH = WIDTH - LOW_WIDTH;

  logic [LOW_WIDTH-1:0]  low;
  logic [HIGH_WIDTH-1:0] high;
  logic [LOW_WIDTH:0]    low_sum;
  logic                  carry;
  logic                  saturated;

  assign low_sum = {1'b0, low} + (LOW_WIDTH + 1)'(addend);

  // low part, then its carry a clock later
  // A whole-width add misses a clk312 cycle at the slow corner, so the
  // high part takes the carry on the next clock. addend may not exceed
  // the low part's range.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      low       <= '0;
      high      <= '0;
      carry     <= 1'b0;
      saturated <= 1'b0;
    end else if (clear) begin
      low       <= '0;
      high      <= '0;
      carry     <= 1'b0;
      saturated <= 1'b0;
    end else begin
      carry <= 1'b0;
      if (carry) begin
        if (&high) saturated <= 1'b1;
        else       high      <= high + 1'b1;
      end
      if (add && !saturated) begin
        low   <= low_sum[LOW_WIDTH-1:0];
        carry <= low_sum[LOW_WIDTH];
      end
    end
  end

  // value
  // It follows the count only while no carry is on its way, so a reader
  // never sees the low part wrapped without the high part's step.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)       value <= '0;
    else if (clear)     value <= '0;
    else if (saturated) value <= '1;
    else if (!carry)    value <= {high, low};
  end

endmodule
