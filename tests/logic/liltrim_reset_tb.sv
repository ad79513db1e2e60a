// Trim logic reset testbench

`timescale 1ns / 1ps

module liltrim_reset_tb;

  localparam int SEGMENTS = 15;
  localparam int WIDTH = 6;
  localparam int BITS = SEGMENTS * WIDTH;
  localparam int OUTPUTS = BITS + 8;
  localparam real PERIOD = 50.0;
  localparam int POWER_UP_CYCLES = 4;
  localparam int RESET_CYCLES = 3;
  localparam int IDLE_CYCLES = 6;
  localparam int TRIM_SEGMENT = 8;
  localparam int TRIM_CYCLES = 28;
  localparam int AFTER_CYCLES = 4;
  localparam int TIMEOUT = 100;

  // The comparator flips between codes 37 and 38 in both input orders.
  localparam int BALANCE = 37;

  // Inputs start known; the netlist's flip-flops start unknown.
  logic             clk = 1'b0;
  logic             test_mode = 1'b1;
  logic             trim_start = 1'b0;
  logic [3:0]       code_msb = 4'd0;
  logic             cmp = 1'b0;
  logic [BITS-1:0]  trim_code = {SEGMENTS{6'b010011}};

  wire              trim;
  wire [3:0]        seg;
  wire              swap;
  wire              cmp_en;
  wire              trim_sdo;
  wire [BITS-1:0]   corr;

  int unknown_before;
  int unknown_after;
  int samples;
  int trim_cycles;
  logic [WIDTH-1:0] trimmed;

  liltrim_trim dut (
    .clk(clk),
    .test_mode(test_mode),
    .trim_start(trim_start),
    .code_msb(code_msb),
    .cmp(cmp),
    .trim_code(trim_code),
    .trim(trim),
    .seg(seg),
    .swap(swap),
    .cmp_en(cmp_en),
    .corr(corr),
    .trim_sdo(trim_sdo)
  );

  always #(PERIOD / 2) clk = ~clk;

  function automatic logic [WIDTH-1:0] field(input int segment);
    return corr[(segment - 1) * WIDTH +: WIDTH];
  endfunction

  function automatic int unknown_outputs();
    logic [OUTPUTS-1:0] outputs;
    int count;
    outputs = {trim, seg, swap, cmp_en, trim_sdo, corr};
    count = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  // Strobe on the rising edge, decision valid 5 ns later
  // A comparator always decides, so unknown inputs read as a low decision.
  always @(posedge clk) begin
    logic decision;
    logic [WIDTH-1:0] code;
    code = field(TRIM_SEGMENT);
    if (cmp_en !== 1'b1) decision = 1'b0;
    else if (swap === 1'b1) decision = (code <= WIDTH'(BALANCE)) === 1'b1;
    else decision = (code > WIDTH'(BALANCE)) === 1'b1;
    #5 cmp = decision;
  end

  // Sample the outputs in the middle of the cycle
  task automatic sample();
    @(negedge clk);
    unknown_after += unknown_outputs();
    samples++;
  endtask

  initial begin
    unknown_before = 0;
    unknown_after = 0;
    samples = 0;
    $display("reset: power-up in test mode, clk at %.0f ns", PERIOD);

    // Run in test mode from power-up
    repeat (POWER_UP_CYCLES) @(negedge clk);
    unknown_before = unknown_outputs();
    $display("reset: before reset trim %b seg %b swap %b cmp_en %b trim_sdo %b corr[%0d:%0d] %b",
             trim, seg, swap, cmp_en, trim_sdo, TRIM_SEGMENT * WIDTH - 1, (TRIM_SEGMENT - 1) * WIDTH,
             field(TRIM_SEGMENT));
    $display("reset: %0d of %0d output bits unknown before reset", unknown_before, OUTPUTS);

    // Hold test_mode low away from the clock edges
    @(posedge clk);
    #12 test_mode = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk);
    #12 test_mode = 1'b1;
    $display("reset: test_mode low for %0d cycles, released at %.0f ns", RESET_CYCLES, $realtime);

    // Idle in test mode
    repeat (IDLE_CYCLES) sample();
    $display("reset: %0d unknown output bits in %0d idle cycles", unknown_after, IDLE_CYCLES);

    // Trim one segment
    @(posedge clk);
    #10 code_msb = 4'(TRIM_SEGMENT);
    trim_start = 1'b1;
    trim_cycles = 0;
    for (int wait_cycles = 0; wait_cycles < TIMEOUT && trim !== 1'b1; wait_cycles++) sample();
    trim_start = 1'b0;
    while (trim === 1'b1 && trim_cycles < TIMEOUT) begin
      sample();
      trim_cycles++;
    end
    repeat (AFTER_CYCLES) sample();
    trimmed = field(TRIM_SEGMENT);
    $display("reset: segment %0d trimmed in %0d cycles to code %0d, expected %0d", TRIM_SEGMENT,
             trim_cycles, trimmed, BALANCE);
    if (trim_cycles != TRIM_CYCLES) $display("reset: trim lasted %0d cycles, expected %0d",
                                             trim_cycles, TRIM_CYCLES);

    $display("reset: %0d unknown output bits over %0d samples after reset", unknown_after, samples);
    $display("reset_unknown_outputs = %0d", unknown_after);
    $finish;
  end

endmodule
