// ------------------------------------------------------------------
// rx_sync_bus.sv: request and acknowledge snapshot of a bus
// ------------------------------------------------------------------
module rx_sync_bus #(
  parameter int WIDTH = 32
) (
  input  logic             source_clock,
  input  logic             source_reset_n,
  input  logic [WIDTH-1:0] source_value,
  input  logic             target_clock,
  input  logic             target_reset_n,
  output logic [WIDTH-1:0] target_value
);

  logic             request;
  logic             request_synced;
  logic             acknowledge;
  logic             acknowledge_synced;
  logic [WIDTH-1:0] held;

  // source: hold on each new request
  rx_sync_level #(.WIDTH(1)) request_sync (
    .clock   (source_clock),
    .reset_n (source_reset_n),
    .source  (request),
    .target  (request_synced)
  );

  always_ff @(posedge source_clock or negedge source_reset_n) begin
    if (!source_reset_n) begin
      held        <= '0;
      acknowledge <= 1'b0;
    end else if (request_synced != acknowledge) begin
      held        <= source_value;
      acknowledge <= request_synced;
    end
  end

  // target: take the held value, ask again
  rx_sync_level #(.WIDTH(1)) acknowledge_sync (
    .clock   (target_clock),
    .reset_n (target_reset_n),
    .source  (acknowledge),
    .target  (acknowledge_synced)
  );

  // held is stable from the acknowledge until the next request has crossed.
  always_ff @(posedge target_clock or negedge target_reset_n) begin
    if (!target_reset_n) begin
      target_value <= '0;
      request      <= 1'b0;
    end else if (acknowledge_synced == request) begin
      target_value <= held;
      request      <= ~request;
    end
  end

endmodule
