// ------------------------------------------------------------------
// rx_clock_check.sv: clk312 edges counted over a pclk window
// ------------------------------------------------------------------
module rx_clock_check (
  input  logic clk312,
  input  logic clk312_reset_n,
  input  logic pclk,
  input  logic preset_n,
  input  logic start,
  output logic done,
  output logic absent,
  output logic fast
);

  // Window and thresholds, pclk at 100 MHz and clk312 at 312.5 MHz nominal
  //   settle    64 pclk cycles after start, for the dividers and the reset sync
  //   window  1024 pclk cycles, 10.24 us, 3200 clk312 edges expected
  //   absent  below 2400 edges (0.75 times expected)
  //   fast    above 4000 edges (1.25 times expected)
  // The 16-bit count wraps only above 20 times the nominal rate.
  localparam logic [10:0] SETTLE_CYCLES = 11'd64;
  localparam logic [10:0] WINDOW_CYCLES = 11'd1024;
  localparam logic [15:0] ABSENT_BELOW  = 16'd2400;
  localparam logic [15:0] FAST_ABOVE    = 16'd4000;

  // clk312 edge count, gray coded
  logic [15:0] edges;
  logic [15:0] edges_next;
  logic [15:0] edges_gray;

  assign edges_next = edges + 16'd1;

  always_ff @(posedge clk312 or negedge clk312_reset_n) begin
    if (!clk312_reset_n) begin
      edges      <= '0;
      edges_gray <= '0;
    end else begin
      edges      <= edges_next;
      edges_gray <= edges ^ (edges >> 1);
    end
  end

  // crossing to pclk
  logic [15:0] gray_synced;
  logic [15:0] count_now;

  rx_sync_level #(.WIDTH(16)) gray_sync (
    .clock   (pclk),
    .reset_n (preset_n),
    .source  (edges_gray),
    .target  (gray_synced)
  );

  always_comb begin
    for (int index = 0; index < 16; index++) count_now[index] = ^(gray_synced >> index);
  end

  // settle, window, verdict
  logic        settling;
  logic        counting;
  logic [10:0] cycles;
  logic [15:0] count_start;
  logic [15:0] count_window;

  assign count_window = count_now - count_start;

  always_ff @(posedge pclk or negedge preset_n) begin
    if (!preset_n) begin
      settling    <= 1'b0;
      counting    <= 1'b0;
      cycles      <= '0;
      count_start <= '0;
      done        <= 1'b0;
      absent      <= 1'b0;
      fast        <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        settling <= 1'b1;
        counting <= 1'b0;
        cycles   <= SETTLE_CYCLES;
      end else if (settling) begin
        if (cycles == 11'd1) begin
          settling    <= 1'b0;
          counting    <= 1'b1;
          cycles      <= WINDOW_CYCLES;
          count_start <= count_now;
        end else begin
          cycles <= cycles - 11'd1;
        end
      end else if (counting) begin
        if (cycles == 11'd1) begin
          counting <= 1'b0;
          done     <= 1'b1;
          absent   <= count_window < ABSENT_BELOW;
          fast     <= count_window > FAST_ABOVE;
        end else begin
          cycles <= cycles - 11'd1;
        end
      end
    end
  end

endmodule
