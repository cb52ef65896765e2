// ------------------------------------------------------------------
// rx_sync_level.sv: two-flop synchroniser for levels and gray codes
// ------------------------------------------------------------------
module rx_sync_level #(
  parameter int WIDTH = 1
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] source,
  output logic [WIDTH-1:0] target
);

  logic [WIDTH-1:0] first_stage;

  // Bits are sampled apart: a bus crosses here only as a gray code or as
  // independent levels.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      first_stage <= '0;
      target      <= '0;
    end else begin
      first_stage <= source;
      target      <= first_stage;
    end
  end

endmodule
