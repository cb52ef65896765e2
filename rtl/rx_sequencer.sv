// ------------------------------------------------------------------
// rx_sequencer.sv: bring-up sequence, offset walk and time-outs
// ------------------------------------------------------------------
module rx_sequencer (
  input  logic        pclk,
  input  logic        preset_n,

  // registers
  input  logic        start,
  input  logic        train_done,
  input  logic        train_fail,
  input  logic [31:0] timeout,
  input  logic [15:0] cal_samples,
  input  logic [3:0]  codes_boost,
  input  logic [5:0]  codes_h1,
  input  logic [23:0] codes_trims,
  input  logic        control_force,
  input  logic [1:0]  control_force_select,
  output logic [2:0]  state,
  output logic [3:0]  error,
  output logic [3:0]  rail,
  output logic        table_write,
  output logic [3:0]  table_index,
  output logic [23:0] table_value,
  output logic        trim_load,

  // lane-clock check
  output logic        clock_start,
  input  logic        clock_done,
  input  logic        clock_absent,
  input  logic        clock_fast,

  // calibration counters, held from request until done
  output logic        cal_request,
  output logic [15:0] cal_words,
  input  logic        cal_done,
  input  logic [20:0] ones_even,
  input  logic [20:0] ones_odd,

  // analog
  output logic [3:0]  boost,
  output logic [5:0]  h1,
  output logic [23:0] trims,
  output logic        cal,
  output logic        force_enable,
  output logic [1:0]  force_select,
  output logic        div_reset,
  output logic        idle
);

  // ---------------------------------------------------------------- codes
  localparam logic [2:0] STATE_IDLE   = 3'd0;
  localparam logic [2:0] STATE_CLOCK  = 3'd1;
  localparam logic [2:0] STATE_MAP    = 3'd2;
  localparam logic [2:0] STATE_OFFSET = 3'd3;
  localparam logic [2:0] STATE_TRAIN  = 3'd4;
  localparam logic [2:0] STATE_RUN    = 3'd5;
  localparam logic [2:0] STATE_ERROR  = 3'd6;

  localparam logic [3:0] ERROR_NONE           = 4'd0;
  localparam logic [3:0] ERROR_CLOCK_ABSENT   = 4'd1;
  localparam logic [3:0] ERROR_CLOCK_RATE     = 4'd2;
  localparam logic [3:0] ERROR_MAP_TIMEOUT    = 4'd3;
  localparam logic [3:0] ERROR_MAP_SPLIT      = 4'd4;
  localparam logic [3:0] ERROR_OFFSET_TIMEOUT = 4'd5;
  localparam logic [3:0] ERROR_OFFSET_RAIL    = 4'd6;
  localparam logic [3:0] ERROR_TRAIN_TIMEOUT  = 4'd7;
  localparam logic [3:0] ERROR_TRAIN_FAILED   = 4'd8;

  localparam logic [5:0] TRIM_MIDDLE = 6'd32;
  localparam logic [5:0] TRIM_TOP    = 6'd63;
  localparam logic [5:0] H1_TOP      = 6'd63;

  // ---------------------------------------------------------------- measurement
  logic        swap;            // even half on odd word positions
  logic [3:0]  boost_index;
  logic [1:0]  comparator;
  logic [5:0]  walk [4];
  logic        first_step;
  logic        walking_up;
  logic        second_leg;
  logic [5:0]  first_crossing;
  logic [20:0] half_ones;
  logic [20:0] half_target;
  logic        majority_ones;
  logic [20:0] all_ones;
  logic [20:0] split_margin;
  logic        even_low;
  logic        even_high;
  logic        odd_low;
  logic        odd_high;
  logic [5:0]  code;
  logic [23:0] walked_trims;

  assign code         = walk[comparator];
  assign walked_trims = {walk[3], walk[2], walk[1], walk[0]};

  // Offset: the share of ones in the comparator's half crosses 50 %.
  assign half_ones     = (comparator[1] ^ swap) ? ones_odd : ones_even;
  assign half_target   = {1'b0, cal_words, 4'd0};
  assign majority_ones = half_ones >= half_target;

  // Offset step: the first measurement at code 32 sets the direction. A
  // crossing names the lowest code with a majority of ones on its leg.
  // A comparator that remembers its decisions holds its state over a band
  // of codes about its centre, so the walk turns at its first crossing,
  // walks back to the second and keeps the middle of the two, rounded
  // down. A rail reached on either leg is kept with its flag.
  logic       step_up;
  logic       step_crossed;
  logic       step_railed;
  logic [5:0] step_code;
  logic [5:0] crossing_middle;
  logic       walk_done;
  logic [5:0] walk_code;

  assign step_up      = first_step ? !majority_ones : walking_up;
  assign step_crossed = !first_step && (step_up ? majority_ones : !majority_ones);
  assign step_railed  = !step_crossed && (step_up ? code == TRIM_TOP : code == 6'd0);
  assign step_code    = step_up ? code : code + 6'd1;
  assign walk_done    = step_railed || (step_crossed && second_leg);
  assign walk_code    = step_railed ? code : crossing_middle;

  // (a + b) / 2 rounded down, without a carry out of 6 bits
  assign crossing_middle = {1'b0, first_crossing[5:1]} + {1'b0, step_code[5:1]}
                         + {5'd0, first_crossing[0] & step_code[0]};

  // Map: each parity within 1/16 of its rail.
  assign all_ones     = {cal_words, 5'd0};
  assign split_margin = {4'd0, cal_words, 1'b0};
  assign even_low     = ones_even <= split_margin;
  assign even_high    = ones_even >= all_ones - split_margin;
  assign odd_low      = ones_odd  <= split_margin;
  assign odd_high     = ones_odd  >= all_ones - split_margin;

  // ---------------------------------------------------------------- time-out
  logic [31:0] elapsed;
  logic        timed_out;
  logic        entering;

  assign timed_out = elapsed >= timeout;

  always_ff @(posedge pclk or negedge preset_n) begin
    if (!preset_n)     elapsed <= '0;
    else if (entering) elapsed <= '0;
    else if (elapsed != 32'hFFFF_FFFF) elapsed <= elapsed + 32'd1;
  end

  // ---------------------------------------------------------------- sequence
  logic restartable;

  assign restartable = state == STATE_IDLE || state == STATE_RUN || state == STATE_ERROR;

  always_ff @(posedge pclk or negedge preset_n) begin
    if (!preset_n) begin
      state          <= STATE_IDLE;
      error          <= ERROR_NONE;
      rail           <= '0;
      div_reset      <= 1'b1;
      entering       <= 1'b0;
      swap           <= 1'b0;
      boost_index    <= '0;
      comparator     <= '0;
      for (int index = 0; index < 4; index++) walk[index] <= TRIM_MIDDLE;
      first_step     <= 1'b0;
      walking_up     <= 1'b0;
      second_leg     <= 1'b0;
      first_crossing <= '0;
      clock_start    <= 1'b0;
      cal_request    <= 1'b0;
      cal_words      <= 16'd1;
      table_write    <= 1'b0;
      table_index    <= '0;
      table_value    <= '0;
      trim_load      <= 1'b0;
    end else begin
      entering    <= 1'b0;
      clock_start <= 1'b0;
      cal_request <= 1'b0;
      table_write <= 1'b0;
      trim_load   <= 1'b0;

      if (start && restartable) begin
        state       <= STATE_CLOCK;
        error       <= ERROR_NONE;
        rail        <= '0;
        div_reset   <= 1'b0;
        entering    <= 1'b1;
        clock_start <= 1'b1;
      end else begin
        case (state)

          // lane clock
          STATE_CLOCK: begin
            if (clock_done) begin
              entering <= 1'b1;
              if (clock_absent) begin
                state <= STATE_ERROR;
                error <= ERROR_CLOCK_ABSENT;
              end else if (clock_fast) begin
                state <= STATE_ERROR;
                error <= ERROR_CLOCK_RATE;
              end else begin
                state       <= STATE_MAP;
                cal_request <= 1'b1;
                cal_words   <= (cal_samples == 16'd0) ? 16'd1 : cal_samples;
              end
            end
          end

          // half to word parity
          STATE_MAP: begin
            if (!entering && timed_out) begin
              state    <= STATE_ERROR;
              error    <= ERROR_MAP_TIMEOUT;
              entering <= 1'b1;
            end else if (cal_done) begin
              entering <= 1'b1;
              if (even_low && odd_high) begin
                swap <= 1'b0;
              end else if (even_high && odd_low) begin
                swap <= 1'b1;
              end
              if ((even_low && odd_high) || (even_high && odd_low)) begin
                state       <= STATE_OFFSET;
                boost_index <= '0;
                comparator  <= '0;
                for (int index = 0; index < 4; index++) walk[index] <= TRIM_MIDDLE;
                first_step  <= 1'b1;
                second_leg  <= 1'b0;
                cal_request <= 1'b1;
                cal_words   <= (cal_samples == 16'd0) ? 16'd1 : cal_samples;
              end else begin
                state <= STATE_ERROR;
                error <= ERROR_MAP_SPLIT;
              end
            end
          end

          // offset walk, every boost code and comparator
          STATE_OFFSET: begin
            if (!entering && timed_out) begin
              state    <= STATE_ERROR;
              error    <= ERROR_OFFSET_TIMEOUT;
              entering <= 1'b1;
            end else if (cal_done) begin
              first_step <= 1'b0;
              walking_up <= step_up;

              if (walk_done) begin
                walk[comparator] <= walk_code;
                second_leg       <= 1'b0;
                if (step_railed) rail[comparator] <= 1'b1;

                if (comparator == 2'd3) begin
                  table_write <= 1'b1;
                  table_index <= boost_index;
                  table_value <= {walk_code, walk[2], walk[1], walk[0]};
                  for (int index = 0; index < 4; index++) walk[index] <= TRIM_MIDDLE;
                  if (boost_index == 4'd15) begin
                    entering <= 1'b1;
                    if (rail != 4'd0 || step_railed) begin
                      state <= STATE_ERROR;
                      error <= ERROR_OFFSET_RAIL;
                    end else begin
                      state     <= STATE_TRAIN;
                      trim_load <= 1'b1;
                    end
                  end else begin
                    boost_index <= boost_index + 4'd1;
                    comparator  <= 2'd0;
                    first_step  <= 1'b1;
                    cal_request <= 1'b1;
                  end
                end else begin
                  comparator  <= comparator + 2'd1;
                  first_step  <= 1'b1;
                  cal_request <= 1'b1;
                end
              end else if (step_crossed) begin
                // turn: the next code back from the crossing
                second_leg       <= 1'b1;
                first_crossing   <= step_code;
                walking_up       <= !step_up;
                walk[comparator] <= step_up ? code - 6'd1 : code + 6'd1;
                cal_request      <= 1'b1;
              end else begin
                walk[comparator] <= step_up ? code + 6'd1 : code - 6'd1;
                cal_request      <= 1'b1;
              end
            end
          end

          // software training
          STATE_TRAIN: begin
            if (train_fail) begin
              state    <= STATE_ERROR;
              error    <= ERROR_TRAIN_FAILED;
              entering <= 1'b1;
            end else if (train_done) begin
              state    <= STATE_RUN;
              entering <= 1'b1;
            end else if (!entering && timed_out) begin
              state    <= STATE_ERROR;
              error    <= ERROR_TRAIN_TIMEOUT;
              entering <= 1'b1;
            end
          end

          default: ;
        endcase
      end
    end
  end

  // ---------------------------------------------------------------- analog
  // Registered, so that no output glitches on a state change.
  always_ff @(posedge pclk or negedge preset_n) begin
    if (!preset_n) begin
      boost        <= '0;
      h1           <= '0;
      trims        <= {4{TRIM_MIDDLE}};
      cal          <= 1'b0;
      force_enable <= 1'b0;
      force_select <= 2'b00;
      idle         <= 1'b0;
    end else begin
      case (state)
        // even half on +h1, odd half on -h1, input shorted
        STATE_MAP: begin
          boost        <= codes_boost;
          h1           <= H1_TOP;
          trims        <= {4{TRIM_MIDDLE}};
          cal          <= 1'b1;
          force_enable <= 1'b1;
          force_select <= 2'b01;
          idle         <= 1'b1;
        end
        // both halves on the comparator walked
        STATE_OFFSET: begin
          boost        <= boost_index;
          h1           <= '0;
          trims        <= walked_trims;
          cal          <= 1'b1;
          force_enable <= 1'b1;
          force_select <= {2{~comparator[0]}};
          idle         <= 1'b1;
        end
        // registers, and software's force outside calibration
        default: begin
          boost        <= codes_boost;
          h1           <= codes_h1;
          trims        <= codes_trims;
          cal          <= 1'b0;
          force_enable <= control_force;
          force_select <= control_force_select;
          idle         <= 1'b0;
        end
      endcase
    end
  end

endmodule
