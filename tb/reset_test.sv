// ------------------------------------------------------------------
// reset_test.sv: rx_logic outputs known after reset, Icarus
// ------------------------------------------------------------------
module reset_test;

  localparam int OUTPUT_BITS = 74;

  // ---------------------------------------------------------------- stimulus
  logic        pclk          = 1'b0;
  logic        presetn       = 1'b1;
  logic        clk312        = 1'b0;
  logic        clk312_runs   = 1'b1;
  logic        psel          = 1'b0;
  logic        penable       = 1'b0;
  logic        pwrite        = 1'b0;
  logic [7:0]  paddr         = 8'h00;
  logic [31:0] pwdata        = 32'h0;
  logic [31:0] data          = 32'hA5C3_0F96;
  logic        never_toggles = 1'b0;

  always #5.0 pclk = ~pclk;
  always #1.6 if (clk312_runs) clk312 = ~clk312;
  always @(posedge clk312) data <= {data[30:0], data[31] ^ data[21] ^ data[1] ^ data[0]};

  // ---------------------------------------------------------------- instances
  // running: clk312 runs, then is held for the second reset
  // held:    clk312 never toggles
  wire [OUTPUT_BITS-1:0] running_outputs;
  wire [OUTPUT_BITS-1:0] held_outputs;

  rx_logic running (
    .pclk (pclk), .presetn (presetn), .psel (psel), .penable (penable), .pwrite (pwrite),
    .paddr (paddr), .pwdata (pwdata), .prdata (running_outputs[31:0]),
    .pready (running_outputs[32]), .pslverr (running_outputs[33]),
    .clk312 (clk312), .data (data),
    .boost (running_outputs[37:34]), .h1 (running_outputs[43:38]),
    .trim0 (running_outputs[49:44]), .trim1 (running_outputs[55:50]),
    .trim2 (running_outputs[61:56]), .trim3 (running_outputs[67:62]),
    .cal (running_outputs[68]), .force_enable (running_outputs[69]),
    .force_sel (running_outputs[71:70]), .div_reset (running_outputs[72]),
    .idle (running_outputs[73])
  );

  rx_logic held (
    .pclk (pclk), .presetn (presetn), .psel (psel), .penable (penable), .pwrite (pwrite),
    .paddr (paddr), .pwdata (pwdata), .prdata (held_outputs[31:0]),
    .pready (held_outputs[32]), .pslverr (held_outputs[33]),
    .clk312 (never_toggles), .data (data),
    .boost (held_outputs[37:34]), .h1 (held_outputs[43:38]),
    .trim0 (held_outputs[49:44]), .trim1 (held_outputs[55:50]),
    .trim2 (held_outputs[61:56]), .trim3 (held_outputs[67:62]),
    .cal (held_outputs[68]), .force_enable (held_outputs[69]),
    .force_sel (held_outputs[71:70]), .div_reset (held_outputs[72]),
    .idle (held_outputs[73])
  );

  // ---------------------------------------------------------------- checks
  logic [OUTPUT_BITS-1:0] running_unknown = '0;
  logic [OUTPUT_BITS-1:0] held_unknown    = '0;
  int                     checks          = 0;

  task automatic check(input string where);
    for (int index = 0; index < OUTPUT_BITS; index++) begin
      if (running_outputs[index] !== 1'b0 && running_outputs[index] !== 1'b1) begin
        if (!running_unknown[index]) $display("unknown: running output bit %0d, %s", index, where);
        running_unknown[index] = 1'b1;
      end
      if (held_outputs[index] !== 1'b0 && held_outputs[index] !== 1'b1) begin
        if (!held_unknown[index]) $display("unknown: held output bit %0d, %s", index, where);
        held_unknown[index] = 1'b1;
      end
    end
    checks++;
  endtask

  // APB transfer from just after a pclk rise, checked in its access phase
  task automatic transfer(input logic write, input logic [7:0] address, input logic [31:0] value);
    psel   = 1'b1;
    pwrite = write;
    paddr  = address;
    pwdata = value;
    @(posedge pclk); #1;
    penable = 1'b1;
    #1 check($sformatf("access 0x%02h", address));
    @(posedge pclk); #1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic read_all(input string phase);
    for (int address = 0; address <= 8'h24; address += 4) transfer(1'b0, 8'(address), 32'h0);
    for (int address = 8'h40; address <= 8'h7C; address += 4) transfer(1'b0, 8'(address), 32'h0);
    transfer(1'b0, 8'h81, 32'h0);
    check(phase);
  endtask

  task automatic reset_cycle(input string phase);
    #2.3 presetn = 1'b0;
    #0.2 check({phase, ", reset asserted"});
    repeat (10) @(posedge pclk);
    #1 check({phase, ", in reset"});
    #1.7 presetn = 1'b1;
    #0.2 check({phase, ", reset released"});
    repeat (20) @(posedge pclk);
    #1 check({phase, ", after release"});
    read_all({phase, ", registers"});
    transfer(1'b1, 8'h04, 32'h0000_0005);
    repeat (1200) @(posedge pclk);
    #1 check({phase, ", after start"});
    read_all({phase, ", registers after start"});
  endtask

  // ---------------------------------------------------------------- sequence
  int unknown_count;

  initial begin
    repeat (3) @(posedge pclk);
    #1 reset_cycle("clk312 running");

    clk312_runs = 1'b0;
    clk312      = 1'b0;
    repeat (3) @(posedge pclk);
    #1 reset_cycle("clk312 held");

    unknown_count = 0;
    for (int index = 0; index < OUTPUT_BITS; index++)
      unknown_count += running_unknown[index] + held_unknown[index];
    if (checks == 0) $fatal(1, "no check ran");
    $display("checks: %0d", checks);
    $display("unknown_outputs = %0d", unknown_count);
    $finish(0);
  end

endmodule
