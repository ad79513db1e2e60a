// Model trim and transfer

`timescale 1ns / 1ps

module model_run;

  localparam int SEGMENTS = 15;
  localparam int WIDTH = 6;
  localparam int BITS = SEGMENTS * WIDTH;
  localparam real PERIOD = 50.0;
  localparam int TRIM_LIMIT = 600;

  logic            clk = 1'b0;
  logic            test_mode = 1'b0;
  logic            trim_start = 1'b0;
  logic [9:0]      code = '0;
  logic [BITS-1:0] trim_code = {SEGMENTS{6'd32}};
  logic            trim_sdo;
  logic [BITS-1:0] corr;
  real             vout;
  real             vref;

  logic [BITS-1:0] stream;
  logic [BITS-1:0] written;
  logic [BITS-1:0] held;
  int              cycles;

  liltrim_model dut (
    .clk(clk),
    .test_mode(test_mode),
    .trim_start(trim_start),
    .code(code),
    .trim_code(trim_code),
    .trim_sdo(trim_sdo),
    .corr(corr),
    .vout(vout),
    .vref(vref)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Print the static transfer, one code a cycle
  task automatic transfer(input string label);
    for (int c = 0; c < 1024; c++) begin
      @(negedge clk) code = 10'(c);
      @(negedge clk);
      $display("%s %0d %.9e", label, c, vout);
    end
  endtask

  initial begin
    $display("model: reset with test_mode low");
    repeat (4) @(posedge clk);

    // Convert with every correction code at mid-scale
    $display("model: untrimmed transfer");
    transfer("untrimmed");

    // Convert with codes trimmed elsewhere, as a part trimmed at another temperature
    if ($value$plusargs("liltrim_codes=%h", held)) begin
      for (int k = 1; k <= SEGMENTS; k++)
        $display("code %0d %0d", k, held[(k - 1) * WIDTH +: WIDTH]);
      @(negedge clk) trim_code = held;
      repeat (2) @(negedge clk);
      $display("model: transfer with held codes");
      transfer("trimmed");
      $display("model: done");
      $finish;
    end

    // Start a full trim
    @(negedge clk) test_mode = 1'b1;
    code = '0;
    repeat (4) @(negedge clk);
    trim_start = 1'b1;
    cycles = 0;
    while (dut.trim !== 1'b1 && cycles < 10) begin
      @(negedge clk);
      cycles++;
    end
    trim_start = 1'b0;
    if (dut.trim !== 1'b1) $fatal(1, "model: trim did not start");
    $display("model: trim started");
    cycles = 0;
    while (dut.trim === 1'b1 && cycles < TRIM_LIMIT) begin
      @(negedge clk);
      cycles++;
    end
    if (dut.trim !== 1'b0) $fatal(1, "model: trim still running after %0d cycles", cycles);
    $display("model: trim took %0d cycles", cycles);

    // Read the start bit and 90 code bits
    if (trim_sdo !== 1'b1) $fatal(1, "model: no start bit after the trim");
    for (int i = BITS - 1; i >= 0; i--) begin
      @(negedge clk);
      stream[i] = trim_sdo;
    end
    for (int i = 0; i < BITS; i++)
      written[(i / WIDTH) * WIDTH + WIDTH - 1 - i % WIDTH] = stream[BITS - 1 - i];
    for (int k = 1; k <= SEGMENTS; k++) begin
      if (written[(k - 1) * WIDTH +: WIDTH] !== corr[(k - 1) * WIDTH +: WIDTH])
        $fatal(1, "model: segment %0d read out as %0d, stored %0d", k,
               written[(k - 1) * WIDTH +: WIDTH], corr[(k - 1) * WIDTH +: WIDTH]);
      $display("code %0d %0d", k, written[(k - 1) * WIDTH +: WIDTH]);
    end

    // Write the codes back and convert in normal mode
    @(negedge clk) test_mode = 1'b0;
    trim_code = written;
    repeat (2) @(negedge clk);
    $display("model: trimmed transfer");
    transfer("trimmed");
    $display("model: done");
    $finish;
  end

endmodule
