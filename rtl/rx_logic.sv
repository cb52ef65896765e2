// ------------------------------------------------------------------
// rx_logic.sv: receiver lane logic top
// ------------------------------------------------------------------
module rx_logic (
  // APB
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // lane data
  input  logic        clk312,
  input  logic [31:0] data,

  // analog
  output logic [3:0]  boost,
  output logic [5:0]  h1,
  output logic [5:0]  trim0,
  output logic [5:0]  trim1,
  output logic [5:0]  trim2,
  output logic [5:0]  trim3,
  output logic        cal,
  output logic        force_enable,   // pin force: force is a reserved word
  output logic [1:0]  force_sel,
  output logic        div_reset,

  // far end
  output logic        idle
);

  localparam logic [2:0] STATE_RUN = 3'd5;

  // ---------------------------------------------------------------- pclk domain
  logic        start;
  logic        prbs31;
  logic        checker_enable;
  logic        control_force;
  logic [1:0]  control_force_select;
  logic        clear;
  logic        train_done;
  logic        train_fail;
  logic [3:0]  codes_boost;
  logic [5:0]  codes_h1;
  logic [23:0] codes_trims;
  logic [31:0] timeout;
  logic [15:0] cal_samples;
  logic [2:0]  state;
  logic [3:0]  error;
  logic [3:0]  rail;
  logic        table_write;
  logic [3:0]  table_index;
  logic [23:0] table_value;
  logic        trim_load;
  logic        clock_start;
  logic        clock_done;
  logic        clock_absent;
  logic        clock_fast;
  logic        cal_request;
  logic [15:0] cal_words;
  logic        cal_done;
  logic [20:0] ones_even;
  logic [20:0] ones_odd;
  logic [23:0] trims;
  logic [64:0] counts;
  logic        checker_active;

  // ---------------------------------------------------------------- clk312 domain
  logic        reset312_n;
  logic [63:0] word;
  logic        word_valid;
  logic        checker_enable312;
  logic        prbs31_312;
  logic        clear312;
  logic        cal_start312;
  logic        cal_done312;
  logic [31:0] errors312;
  logic [31:0] words312;
  logic        locked312;

  // ---------------------------------------------------------------- registers
  rx_registers registers (
    .pclk           (pclk),
    .preset_n       (presetn),
    .psel           (psel),
    .penable        (penable),
    .pwrite         (pwrite),
    .paddr          (paddr),
    .pwdata         (pwdata),
    .prdata         (prdata),
    .pready         (pready),
    .pslverr        (pslverr),
    .start          (start),
    .prbs31         (prbs31),
    .checker_enable (checker_enable),
    .force_enable   (control_force),
    .force_select   (control_force_select),
    .clear          (clear),
    .train_done     (train_done),
    .train_fail     (train_fail),
    .boost          (codes_boost),
    .h1             (codes_h1),
    .trims          (codes_trims),
    .timeout        (timeout),
    .cal_samples    (cal_samples),
    .state          (state),
    .done           (state == STATE_RUN),
    .error          (error),
    .rail           (rail),
    .locked         (counts[64]),
    .div_reset      (div_reset),
    .errors         (counts[31:0]),
    .words          (counts[63:32]),
    .table_write    (table_write),
    .table_index    (table_index),
    .table_value    (table_value),
    .trim_load      (trim_load)
  );

  // ---------------------------------------------------------------- sequencer
  rx_sequencer sequencer (
    .pclk                 (pclk),
    .preset_n             (presetn),
    .start                (start),
    .train_done           (train_done),
    .train_fail           (train_fail),
    .timeout              (timeout),
    .cal_samples          (cal_samples),
    .codes_boost          (codes_boost),
    .codes_h1             (codes_h1),
    .codes_trims          (codes_trims),
    .control_force        (control_force),
    .control_force_select (control_force_select),
    .state                (state),
    .error                (error),
    .rail                 (rail),
    .table_write          (table_write),
    .table_index          (table_index),
    .table_value          (table_value),
    .trim_load            (trim_load),
    .clock_start          (clock_start),
    .clock_done           (clock_done),
    .clock_absent         (clock_absent),
    .clock_fast           (clock_fast),
    .cal_request          (cal_request),
    .cal_words            (cal_words),
    .cal_done             (cal_done),
    .ones_even            (ones_even),
    .ones_odd             (ones_odd),
    .boost                (boost),
    .h1                   (h1),
    .trims                (trims),
    .cal                  (cal),
    .force_enable         (force_enable),
    .force_select         (force_sel),
    .div_reset            (div_reset),
    .idle                 (idle)
  );

  assign trim0 = trims[5:0];
  assign trim1 = trims[11:6];
  assign trim2 = trims[17:12];
  assign trim3 = trims[23:18];

  // ---------------------------------------------------------------- lane clock
  rx_reset_sync reset312_sync (
    .clock          (clk312),
    .reset_n        (presetn),
    .synced_reset_n (reset312_n)
  );

  rx_clock_check clock_check (
    .clk312         (clk312),
    .clk312_reset_n (reset312_n),
    .pclk           (pclk),
    .preset_n       (presetn),
    .start          (clock_start),
    .done           (clock_done),
    .absent         (clock_absent),
    .fast           (clock_fast)
  );

  // ---------------------------------------------------------------- crossings
  // The checker counts when software enables it and always in run.
  assign checker_active = checker_enable || state == STATE_RUN;

  rx_sync_level #(.WIDTH(2)) control_sync (
    .clock   (clk312),
    .reset_n (reset312_n),
    .source  ({checker_active, prbs31}),
    .target  ({checker_enable312, prbs31_312})
  );

  rx_sync_pulse clear_sync (
    .source_clock   (pclk),
    .source_reset_n (presetn),
    .source_pulse   (clear),
    .target_clock   (clk312),
    .target_reset_n (reset312_n),
    .target_pulse   (clear312)
  );

  rx_sync_pulse cal_start_sync (
    .source_clock   (pclk),
    .source_reset_n (presetn),
    .source_pulse   (cal_request),
    .target_clock   (clk312),
    .target_reset_n (reset312_n),
    .target_pulse   (cal_start312)
  );

  rx_sync_pulse cal_done_sync (
    .source_clock   (clk312),
    .source_reset_n (reset312_n),
    .source_pulse   (cal_done312),
    .target_clock   (pclk),
    .target_reset_n (presetn),
    .target_pulse   (cal_done)
  );

  rx_sync_bus #(.WIDTH(65)) counts_sync (
    .source_clock   (clk312),
    .source_reset_n (reset312_n),
    .source_value   ({locked312, words312, errors312}),
    .target_clock   (pclk),
    .target_reset_n (presetn),
    .target_value   (counts)
  );

  // ---------------------------------------------------------------- data path
  rx_gearbox gearbox (
    .clock      (clk312),
    .reset_n    (reset312_n),
    .data       (data),
    .word       (word),
    .word_valid (word_valid)
  );

  rx_prbs_checker prbs_checker (
    .clock      (clk312),
    .reset_n    (reset312_n),
    .enable     (checker_enable312),
    .prbs31     (prbs31_312),
    .clear      (clear312),
    .word       (word),
    .word_valid (word_valid),
    .errors     (errors312),
    .words      (words312),
    .locked     (locked312)
  );

  // cal_words and the two counts are held on their side from request to done.
  rx_cal_counter cal_counter (
    .clock      (clk312),
    .reset_n    (reset312_n),
    .start      (cal_start312),
    .word_count (cal_words),
    .word       (word),
    .word_valid (word_valid),
    .done       (cal_done312),
    .ones_even  (ones_even),
    .ones_odd   (ones_odd)
  );

endmodule
