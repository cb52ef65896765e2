// ------------------------------------------------------------------
// rx_gearbox.sv: two 32-bit cycles into one 64-bit word
// ------------------------------------------------------------------
module rx_gearbox (
  input  logic        clock,
  input  logic        reset_n,
  input  logic [31:0] data,
  output logic [63:0] word,
  output logic        word_valid
);

  logic [31:0] data_captured;
  logic [31:0] earlier;
  logic        second;

  // Bit 0 of the earlier cycle is the earliest serial bit of the word.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      data_captured <= '0;
      earlier       <= '0;
      second        <= 1'b0;
      word          <= '0;
      word_valid    <= 1'b0;
    end else begin
      data_captured <= data;
      second        <= ~second;
      word_valid    <= second;
      if (second) word <= {data_captured, earlier};
      else        earlier <= data_captured;
    end
  end

endmodule
