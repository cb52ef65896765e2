// ------------------------------------------------------------------
// rx_registers.sv: APB register block of the lane logic
// ------------------------------------------------------------------
module rx_registers (
  input  logic        pclk,
  input  logic        preset_n,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // control
  output logic        start,
  output logic        prbs31,
  output logic        checker_enable,
  output logic        force_enable,
  output logic [1:0]  force_select,
  output logic        clear,
  output logic        train_done,
  output logic        train_fail,
  output logic [3:0]  boost,
  output logic [5:0]  h1,
  output logic [23:0] trims,
  output logic [31:0] timeout,
  output logic [15:0] cal_samples,

  // status
  input  logic [2:0]  state,
  input  logic        done,
  input  logic [3:0]  error,
  input  logic [3:0]  rail,
  input  logic        locked,
  input  logic        div_reset,
  input  logic [31:0] errors,
  input  logic [31:0] words,

  // offset calibration
  input  logic        table_write,
  input  logic [3:0]  table_index,
  input  logic [23:0] table_value,
  input  logic        trim_load
);

  // ---------------------------------------------------------------- map
  // The longest state is offset: 64 walks of at most 96 steps (code 32,
  // 32 out and 63 back), about 21 pclk cycles a step at 16 samples, so
  // 0.13 M cycles. The reset time-out holds up to about 1000 samples.
  localparam logic [31:0] ID_VALUE        = 32'h4755_0100;
  localparam logic [31:0] TIMEOUT_RESET   = 32'h0040_0000;
  localparam logic [15:0] SAMPLES_RESET   = 16'd16;
  localparam logic [23:0] TRIMS_RESET     = {4{6'd32}};

  localparam logic [5:0]  ADDRESS_ID      = 6'h00;
  localparam logic [5:0]  ADDRESS_CONTROL = 6'h01;
  localparam logic [5:0]  ADDRESS_STATUS  = 6'h02;
  localparam logic [5:0]  ADDRESS_CODES   = 6'h03;
  localparam logic [5:0]  ADDRESS_TRIM    = 6'h04;
  localparam logic [5:0]  ADDRESS_ERRORS  = 6'h05;
  localparam logic [5:0]  ADDRESS_WORDS   = 6'h06;
  localparam logic [5:0]  ADDRESS_TIMEOUT = 6'h07;
  localparam logic [5:0]  ADDRESS_SAMPLES = 6'h08;

  // ---------------------------------------------------------------- decode
  logic [5:0]  word_address;
  logic        table_address;
  logic        mapped;
  logic        access;
  logic        write;

  assign word_address  = paddr[7:2];
  assign table_address = paddr[7:6] == 2'b01;
  assign mapped        = paddr[1:0] == 2'b00 && (word_address <= ADDRESS_SAMPLES || table_address);
  assign access        = psel && penable;
  assign write         = access && pwrite && mapped;

  assign pready  = 1'b1;
  assign pslverr = access && !mapped;

  // ---------------------------------------------------------------- storage
  logic [23:0] trim_table [16];
  logic [23:0] written_trims;

  // Fields are packed as in TRIM: trim k in bits 8k+5..8k.
  function automatic logic [31:0] trim_layout(input logic [23:0] packed_trims);
    return {2'b00, packed_trims[23:18], 2'b00, packed_trims[17:12],
            2'b00, packed_trims[11:6],  2'b00, packed_trims[5:0]};
  endfunction

  assign written_trims = {pwdata[29:24], pwdata[21:16], pwdata[13:8], pwdata[5:0]};

  always_ff @(posedge pclk or negedge preset_n) begin
    if (!preset_n) begin
      start          <= 1'b0;
      prbs31         <= 1'b0;
      checker_enable <= 1'b0;
      force_enable   <= 1'b0;
      force_select   <= 2'b00;
      clear          <= 1'b0;
      train_done     <= 1'b0;
      train_fail     <= 1'b0;
      boost          <= '0;
      h1             <= '0;
      trims          <= TRIMS_RESET;
      timeout        <= TIMEOUT_RESET;
      cal_samples    <= SAMPLES_RESET;
    end else begin
      start      <= 1'b0;
      clear      <= 1'b0;
      train_done <= 1'b0;
      train_fail <= 1'b0;

      if (write && !table_address) begin
        case (word_address)
          ADDRESS_CONTROL: begin
            start          <= pwdata[0];
            prbs31         <= pwdata[1];
            checker_enable <= pwdata[2];
            force_enable   <= pwdata[3];
            force_select   <= pwdata[5:4];
            clear          <= pwdata[6];
            train_done     <= pwdata[7];
            train_fail     <= pwdata[8];
          end
          ADDRESS_CODES: begin
            boost <= pwdata[3:0];
            h1    <= pwdata[9:4];
          end
          ADDRESS_TRIM:    trims       <= written_trims;
          ADDRESS_TIMEOUT: timeout     <= pwdata;
          ADDRESS_SAMPLES: cal_samples <= pwdata[15:0];
          default: ;
        endcase
      end

      // A CODES write loads the trims stored for its boost code.
      if (write && !table_address && word_address == ADDRESS_CODES)
        trims <= trim_table[pwdata[3:0]];
      else if (trim_load)
        trims <= trim_table[boost];
    end
  end

  // Calibration takes the table entry when software writes it in the same cycle.
  always_ff @(posedge pclk or negedge preset_n) begin
    if (!preset_n) begin
      for (int index = 0; index < 16; index++) trim_table[index] <= TRIMS_RESET;
    end else if (table_write) begin
      trim_table[table_index] <= table_value;
    end else if (write && table_address) begin
      trim_table[paddr[5:2]] <= written_trims;
    end
  end

  // ---------------------------------------------------------------- read
  logic [31:0] read_value;
  logic [31:0] table_word;
  logic [31:0] trims_word;

  assign table_word = trim_layout(trim_table[paddr[5:2]]);
  assign trims_word = trim_layout(trims);

  always_comb begin
    case (word_address)
      ADDRESS_ID:      read_value = ID_VALUE;
      ADDRESS_CONTROL: read_value = {26'd0, force_select, force_enable, checker_enable, prbs31, 1'b0};
      ADDRESS_STATUS:  read_value = {18'd0, div_reset, locked, rail, error, done, state};
      ADDRESS_CODES:   read_value = {22'd0, h1, boost};
      ADDRESS_TRIM:    read_value = trims_word;
      ADDRESS_ERRORS:  read_value = errors;
      ADDRESS_WORDS:   read_value = words;
      ADDRESS_TIMEOUT: read_value = timeout;
      ADDRESS_SAMPLES: read_value = {16'd0, cal_samples};
      default:         read_value = table_word;
    endcase
  end

  assign prdata = (psel && !pwrite && mapped) ? read_value : '0;

endmodule
