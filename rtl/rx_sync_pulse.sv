// ------------------------------------------------------------------
// rx_sync_pulse.sv: toggle synchroniser for single-cycle pulses
// ------------------------------------------------------------------
module rx_sync_pulse (
  input  logic source_clock,
  input  logic source_reset_n,
  input  logic source_pulse,
  input  logic target_clock,
  input  logic target_reset_n,
  output logic target_pulse
);

  logic source_toggle;
  logic target_toggle;
  logic target_last;

  // source toggle
  always_ff @(posedge source_clock or negedge source_reset_n) begin
    if (!source_reset_n) source_toggle <= 1'b0;
    else if (source_pulse) source_toggle <= ~source_toggle;
  end

  // target edge
  rx_sync_level #(.WIDTH(1)) toggle_sync (
    .clock   (target_clock),
    .reset_n (target_reset_n),
    .source  (source_toggle),
    .target  (target_toggle)
  );

  always_ff @(posedge target_clock or negedge target_reset_n) begin
    if (!target_reset_n) begin
      target_last  <= 1'b0;
      target_pulse <= 1'b0;
    end else begin
      target_last  <= target_toggle;
      target_pulse <= target_toggle ^ target_last;
    end
  end

endmodule
