// Trim logic bench around the model

`timescale 1ns / 1ps

module liltrim_trim_tb;

  localparam int SEGMENTS = 15;
  localparam int WIDTH = 6;
  localparam int BITS = SEGMENTS * WIDTH;
  localparam int LSB_BITS = 6;
  localparam int CODES = 1 << WIDTH;
  localparam int PRESET = CODES / 2;
  localparam int SYNC_CYCLES = 3;
  localparam int CYCLES_PER_SEGMENT = 28;
  localparam int FULL_CYCLES = SEGMENTS * CYCLES_PER_SEGMENT;
  localparam int START_LIMIT = 10;
  localparam int QUIET_CYCLES = 100;
  localparam int MAX_TRIALS = 32;
  localparam real WATCHDOG = 2.0e6;
  localparam real PERIOD = 50.0;
  localparam real BOUND = 0.75;
  localparam real NOISE_SIGMAS = 4.0;
  localparam real MARGIN = 1.0e-6;
  localparam real SKEW = 2.0;
  localparam real MIN_PULSE = PERIOD + 5.0;
  localparam int HOLD_CYCLES = 10;

  // Power up in test mode, so the logic starts unknown
  logic            clk = 1'b0;
  logic            test_mode = 1'b1;
  logic            trim_start = 1'b0;
  logic [9:0]      code = '0;
  logic [BITS-1:0] trim_code = {SEGMENTS{6'b010011}};
  logic            trim_sdo;
  logic [BITS-1:0] corr;
  real             vout;
  real             vref;

  // Readings of the current parameter file
  string  params_dir;
  real    segment_current [1:SEGMENTS];
  real    segment_level [1:SEGMENTS];
  real    segment_slope [1:SEGMENTS];
  real    correction_transfer [1:SEGMENTS];
  real    segment_cross [1:SEGMENTS];
  real    replica_cross;
  real    correction_bit [0:BITS-1];
  real    lsb_current [0:LSB_BITS-1];
  real    main_transfer [0:LSB_BITS-1];
  real    replica_transfer [0:LSB_BITS-1];
  real    lsb_level;
  real    lsb_slope;
  real    dummy_current;
  real    comparator_offset;
  real    comparator_noise;
  integer noise_seed;

  // Searches and trial codes seen during a trim
  int first_search [1:SEGMENTS];
  int second_search [1:SEGMENTS];
  int trials [1:SEGMENTS][0:MAX_TRIALS-1];
  int trial_count [1:SEGMENTS];

  int passed = 0;
  int failed = 0;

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

  function automatic int field(input logic [BITS-1:0] codes, input int segment);
    return int'(codes[(segment - 1) * WIDTH +: WIDTH]);
  endfunction

  // Record both searches at the store strobe
  // The searches are internal, so they are read at the strobe, before the edge moves them.
  always @(posedge clk)
    if (dut.logic_core.store === 1'b1) begin
      first_search[dut.logic_core.segment] = int'(dut.logic_core.code_a);
      second_search[dut.logic_core.segment] = int'(dut.logic_core.kept);
    end

  // Record each new trial code of the segment under trim
  always @(negedge clk)
    if (dut.trim === 1'b1 && dut.seg !== 4'd0) begin
      int segment;
      int value;
      segment = int'(dut.seg);
      value = field(corr, segment);
      if (trial_count[segment] == 0 || trials[segment][trial_count[segment] - 1] != value) begin
        if (trial_count[segment] < MAX_TRIALS) trials[segment][trial_count[segment]] = value;
        trial_count[segment]++;
      end
    end

  task automatic clear_records();
    for (int k = 1; k <= SEGMENTS; k++) begin
      first_search[k] = -1;
      second_search[k] = -1;
      trial_count[k] = 0;
    end
  endtask

  // Read a parameter file into the bench
  task automatic read_params(input string path);
    integer handle;
    integer count;
    integer index;
    real    value;
    string  name;
    string  rest;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "logic: cannot open %s", path);
    for (int k = 1; k <= SEGMENTS; k++) segment_current[k] = 0.0;
    forever begin
      count = $fscanf(handle, "%s", name);
      if (count != 1) break;
      if (name.substr(0, 0) == "#") begin
        count = $fgets(rest, handle);
        continue;
      end
      if (name == "segment_current" || name == "segment_level" || name == "segment_slope" ||
          name == "correction_bit" || name == "lsb_current" || name == "main_transfer" ||
          name == "replica_transfer" || name == "correction_transfer" || name == "segment_cross") begin
        if ($fscanf(handle, "%d %f", index, value) != 2) $fatal(1, "logic: unreadable %s in %s", name, path);
      end else begin
        index = 0;
        if ($fscanf(handle, "%f", value) != 1) $fatal(1, "logic: unreadable %s in %s", name, path);
      end
      if (name == "segment_current") segment_current[index] = value;
      else if (name == "segment_level") segment_level[index] = value;
      else if (name == "segment_slope") segment_slope[index] = value;
      else if (name == "correction_transfer") correction_transfer[index] = value;
      else if (name == "segment_cross") segment_cross[index] = value;
      else if (name == "replica_cross") replica_cross = value;
      else if (name == "correction_bit") correction_bit[index] = value;
      else if (name == "lsb_current") lsb_current[index] = value;
      else if (name == "main_transfer") main_transfer[index] = value;
      else if (name == "replica_transfer") replica_transfer[index] = value;
      else if (name == "lsb_level") lsb_level = value;
      else if (name == "lsb_slope") lsb_slope = value;
      else if (name == "dummy_current") dummy_current = value;
      else if (name == "comparator_offset") comparator_offset = value;
      else if (name == "comparator_noise") comparator_noise = value;
      else if (name == "noise_seed") noise_seed = integer'(value);
      else $fatal(1, "logic: unknown parameter %s in %s", name, path);
    end
    $fclose(handle);
    for (int k = 1; k <= SEGMENTS; k++)
      if (!(segment_current[k] > 0.0)) $fatal(1, "logic: no current for segment %0d in %s", k, path);
  endtask

  // Load a parameter file into the model and the bench
  task automatic use_params(input string name);
    string path;
    path = {params_dir, "/", name, ".params"};
    read_params(path);
    dut.load(path);
    $display("logic: parameters %s (offset %.3f mV, noise %.1f uV)", name,
             comparator_offset * 1.0e3, comparator_noise * 1.0e6);
  endtask

  // Compute the levels from the readings
  // Every source is a straight line in vout, so a segment alone gives
  // v = T * I * (1 - s * L) / (1 - T * I * s), I with its correction, s its relative slope.
  function automatic real level(input int segment, input int c);
    real correction;
    real base;
    real scale;
    real fixed;
    real slope;
    correction = 0.0;
    for (int b = 0; b < WIDTH; b++)
      if (c[b]) correction += correction_bit[(segment - 1) * WIDTH + b];
    base = segment_current[segment] + correction;
    scale = segment_slope[segment] / segment_current[segment];
    fixed = main_transfer[LSB_BITS - 1] * base * (1.0 - scale * segment_level[segment]);
    slope = main_transfer[LSB_BITS - 1] * base * scale;
    return fixed / (1.0 - slope);
  endfunction

  function automatic real reference();
    real sum;
    sum = replica_transfer[0] * dummy_current;
    for (int j = 0; j < LSB_BITS; j++) sum += replica_transfer[j] * lsb_current[j];
    return sum;
  endfunction

  function automatic real step(input int segment);
    return (level(segment, CODES - 1) - level(segment, 0)) / real'(CODES - 1);
  endfunction

  // Comparator input, less its offset, in either order
  function automatic real overdrive(input int segment, input int c, input logic exchanged);
    real difference;
    difference = exchanged ? reference() - level(segment, c) : level(segment, c) - reference();
    return difference - comparator_offset;
  endfunction

  // Predict one search without noise
  // With levels rising in the code, the binary search ends on the largest code that the
  // comparator keeps, or on 0.
  function automatic int predicted_search(input int segment, input logic exchanged);
    int result;
    logic kept;
    result = 0;
    for (int c = 0; c < CODES; c++) begin
      kept = exchanged ? overdrive(segment, c, 1'b1) > 0.0 : !(overdrive(segment, c, 1'b0) > 0.0);
      if (kept) result = c;
    end
    return result;
  endfunction

  // Check that levels rise and no decision sits on a threshold
  function automatic int premise_errors(input int segment);
    int errors;
    errors = 0;
    for (int c = 0; c < CODES; c++) begin
      if (c > 0 && !(level(segment, c) > level(segment, c - 1))) errors++;
      for (int order = 0; order < 2; order++)
        if ((overdrive(segment, c, order[0]) < 0.0 ? -overdrive(segment, c, order[0])
                                                   : overdrive(segment, c, order[0])) < MARGIN * step(segment))
          errors++;
    end
    return errors;
  endfunction

  // Measure a code's distance from the right level, in steps
  // The right level is 64 LSB, the replica reference less a quarter step. Each search
  // lands up to a step below its threshold and the dummy's quarter step centres the mean
  // of the two, so the stored code is within 0.75 step of that level at any offset. The
  // code nearest the reference itself can be a step above it when the offset is small.
  function automatic real trim_error(input int segment, input int c);
    return (level(segment, c) - reference()) / step(segment) + 0.25;
  endfunction

  // Find the right code as a fraction of a step
  function automatic real right_code(input int segment);
    real target;
    target = reference() - 0.25 * step(segment);
    for (int c = 0; c < CODES - 1; c++)
      if (level(segment, c + 1) > target)
        return real'(c) + (target - level(segment, c)) / (level(segment, c + 1) - level(segment, c));
    return real'(CODES - 1);
  endfunction

  task automatic report(input string name, input int errors, input string detail);
    if (errors == 0) begin
      passed++;
      $display("case %s: pass %s", name, detail);
    end else begin
      failed++;
      $display("case %s: FAIL with %0d errors %s", name, errors, detail);
    end
  endtask

  // Count bits that are neither 0 nor 1
  function automatic int unknown_bits();
    logic [BITS+7:0] bits;
    int count;
    bits = {dut.trim, dut.seg, dut.swap, dut.cmp_en, trim_sdo, corr};
    count = 0;
    for (int i = 0; i < BITS + 8; i++)
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1) count++;
    return count;
  endfunction

  function automatic int idle_errors();
    return int'(dut.trim !== 1'b0) + int'(dut.seg !== 4'd0) + int'(dut.swap !== 1'b0) +
           int'(dut.cmp_en !== 1'b0) + int'(trim_sdo !== 1'b0);
  endfunction

  // Hold test_mode low, away from the clock edges
  task automatic reset_logic(input int cycles);
    @(negedge clk);
    trim_start = 1'b0;
    test_mode = 1'b0;
    repeat (cycles) @(posedge clk);
    @(negedge clk) test_mode = 1'b1;
    repeat (4) @(negedge clk);
  endtask

  // Give trim_start a rising edge with the segment on code[9:6]
  task automatic raise_start(input int select);
    @(negedge clk);
    code = {4'(select), 6'd0};
    trim_start = 1'b1;
  endtask

  // Wait for the trim that a trim_start edge starts
  task automatic wait_trim(output int delay);
    delay = 0;
    while (dut.trim !== 1'b1 && delay < START_LIMIT) begin
      @(negedge clk);
      delay++;
    end
  endtask

  // Follow a trim from its start to the end of the readout
  task automatic follow_trim(input int select, input logic release_start, output int errors,
                             output logic [BITS-1:0] stream, output int delay);
    errors = 0;
    stream = 'x;
    clear_records();
    raise_start(select);
    wait_trim(delay);
    if (release_start) trim_start = 1'b0;
    if (dut.trim !== 1'b1) begin
      $display("  no trim within %0d cycles of trim_start", START_LIMIT);
      errors++;
      return;
    end
    if (delay != SYNC_CYCLES) begin
      $display("  trim began %0d cycles after trim_start, not %0d", delay, SYNC_CYCLES);
      errors++;
    end
    follow_sequence(select, errors, stream);
  endtask

  // Follow a running trim from its first cycle to the end of the readout
  task automatic follow_sequence(input int select, inout int errors, output logic [BITS-1:0] stream);
    int high;
    int wrong_segment;
    int noisy;
    int expected;
    stream = 'x;

    // Follow the segments
    high = 0;
    wrong_segment = 0;
    while (dut.trim === 1'b1 && high < 2 * FULL_CYCLES) begin
      expected = select == 0 ? high / CYCLES_PER_SEGMENT + 1 : select;
      if (dut.seg !== 4'(expected) || dut.cmp_en !== 1'b1 || trim_sdo !== 1'b0) wrong_segment++;
      high++;
      @(negedge clk);
    end
    if (wrong_segment != 0) begin
      $display("  wrong segment, strobe or trim_sdo in %0d cycles", wrong_segment);
      errors++;
    end
    if (high != (select == 0 ? FULL_CYCLES : CYCLES_PER_SEGMENT)) begin
      $display("  trim high for %0d cycles", high);
      errors++;
    end

    // Read the start bit and the code bits
    noisy = 0;
    if (select == 0) begin
      if (trim_sdo !== 1'b1) begin
        $display("  no start bit as the trim ends");
        errors++;
      end
      for (int i = BITS - 1; i >= 0; i--) begin
        @(negedge clk);
        stream[i] = trim_sdo;
      end
      repeat (10) begin
        @(negedge clk);
        if (trim_sdo !== 1'b0 || dut.trim !== 1'b0) noisy++;
      end
    end else begin
      repeat (QUIET_CYCLES) begin
        if (trim_sdo !== 1'b0 || dut.trim !== 1'b0) noisy++;
        @(negedge clk);
      end
    end
    if (noisy != 0) begin
      $display("  trim_sdo or trim high in %0d cycles after the readout", noisy);
      errors++;
    end
  endtask

  // Rebuild trim_code from the stream, segment 1 first and MSB first
  function automatic logic [BITS-1:0] written_back(input logic [BITS-1:0] stream);
    logic [BITS-1:0] written;
    for (int i = 0; i < BITS; i++)
      written[(i / WIDTH) * WIDTH + WIDTH - 1 - i % WIDTH] = stream[BITS - 1 - i];
    return written;
  endfunction

  // Compare stored codes with the prediction and the bound
  // Without noise both searches must end where predicted, and the stored code must be
  // their mean with a half rounded up.
  task automatic check_segments(input int first, input int last, input logic exact, input real bound,
                                output int errors, output string detail);
    int   landed;
    int   a;
    int   b;
    int   ties;
    int   off_prediction;
    real  error;
    real  worst;
    real  right;
    string codes;
    errors = 0;
    ties = 0;
    off_prediction = 0;
    worst = 0.0;
    codes = "";
    for (int k = first; k <= last; k++) begin
      landed = field(corr, k);
      a = predicted_search(k, 1'b0);
      b = predicted_search(k, 1'b1);
      right = right_code(k);
      error = trim_error(k, landed);
      codes = {codes, $sformatf(" %0d", landed)};
      if (exact) begin
        if (premise_errors(k) != 0) begin
          $display("  segment %0d: levels not rising or a decision on its threshold", k);
          errors++;
        end
        if ((a + b) % 2 == 1) ties++;
        if (first_search[k] != a || second_search[k] != b) begin
          $display("  segment %0d: searches %0d and %0d, predicted %0d and %0d", k,
                   first_search[k], second_search[k], a, b);
          errors++;
        end
        if (landed != (a + b + 1) / 2) begin
          $display("  segment %0d: stored %0d, mean of %0d and %0d rounds to %0d", k, landed, a, b,
                   (a + b + 1) / 2);
          errors++;
        end
      end else if (landed != (a + b + 1) / 2) begin
        off_prediction++;
      end
      if (right > 0.0 && right < real'(CODES - 1)) begin
        if ((error < 0.0 ? -error : error) > bound) begin
          $display("  segment %0d: code %0d is %.3f steps from the right code %.3f", k, landed,
                   error, right);
          errors++;
        end
        if ((error < 0.0 ? -error : error) > (worst < 0.0 ? -worst : worst)) worst = error;
      end
    end
    $display("  codes%s", codes);
    if (exact) detail = $sformatf("(worst %.3f steps against %.2f, %0d ties)", worst, bound, ties);
    else detail = $sformatf("(worst %.3f steps against %.2f, %0d codes off the noiseless prediction)",
                            worst, bound, off_prediction);
  endtask

  // Trim every segment at one offset
  task automatic case_segments(input string name, input string params);
    int errors;
    int sequence_errors;
    int delay;
    string detail;
    logic [BITS-1:0] stream;
    use_params(params);
    reset_logic(3);
    follow_trim(0, 1'b1, sequence_errors, stream, delay);
    check_segments(1, SEGMENTS, 1'b1, BOUND, errors, detail);
    report(name, errors + sequence_errors, detail);
  endtask

  // Trim one segment on a tie
  task automatic case_tie(input string name, input string params, input int segment);
    int errors;
    int sequence_errors;
    int delay;
    int others;
    string detail;
    logic [BITS-1:0] stream;
    use_params(params);
    reset_logic(3);
    follow_trim(segment, 1'b1, sequence_errors, stream, delay);
    check_segments(segment, segment, 1'b1, BOUND, errors, detail);
    if ((first_search[segment] + second_search[segment]) % 2 != 1) begin
      $display("  searches %0d and %0d are no tie", first_search[segment], second_search[segment]);
      errors++;
    end
    others = 0;
    for (int k = 1; k <= SEGMENTS; k++) if (k != segment && field(corr, k) != PRESET) others++;
    if (others != 0) begin
      $display("  %0d other segments left 32", others);
      errors++;
    end
    report(name, errors + sequence_errors,
           $sformatf("(segment %0d, searches %0d and %0d, code %0d) %s", segment, first_search[segment],
                     second_search[segment], field(corr, segment), detail));
  endtask

  // Trim a segment outside the correction range
  // The search must stop at the end of the range, never wrap.
  task automatic case_saturate(input string name, input int segment, input int end_code);
    int errors;
    int sequence_errors;
    int delay;
    int expected [0:MAX_TRIALS-1];
    int expected_count;
    int trial;
    string trail;
    logic [BITS-1:0] stream;
    use_params("saturate");
    reset_logic(3);
    follow_trim(segment, 1'b1, sequence_errors, stream, delay);
    errors = 0;

    // Trials of both searches, then the stored mean when it differs
    expected_count = 0;
    for (int search = 0; search < 2; search++) begin
      trial = PRESET;
      for (int b = WIDTH - 1; b >= 0; b--) begin
        expected[expected_count] = trial;
        expected_count++;
        if (b > 0) trial = end_code == 0 ? trial - (1 << (b - 1)) : trial + (1 << (b - 1));
      end
    end
    if (end_code == 0) begin
      expected[expected_count] = 0;
      expected_count++;
    end
    trail = "";
    for (int i = 0; i < trial_count[segment] && i < MAX_TRIALS; i++)
      trail = {trail, $sformatf(" %0d", trials[segment][i])};
    if (trial_count[segment] != expected_count) begin
      $display("  %0d trial codes, expected %0d:%s", trial_count[segment], expected_count, trail);
      errors++;
    end else begin
      for (int i = 0; i < expected_count; i++)
        if (trials[segment][i] != expected[i]) begin
          $display("  trial %0d is %0d, expected %0d:%s", i, trials[segment][i], expected[i], trail);
          errors++;
        end
    end
    if (predicted_search(segment, 1'b0) != end_code || predicted_search(segment, 1'b1) != end_code) begin
      $display("  segment %0d is not outside the range in these readings", segment);
      errors++;
    end
    if (first_search[segment] != end_code || second_search[segment] != end_code ||
        field(corr, segment) != end_code) begin
      $display("  searches %0d and %0d, stored %0d", first_search[segment], second_search[segment],
               field(corr, segment));
      errors++;
    end
    report(name, errors + sequence_errors,
           $sformatf("(segment %0d, trials%s, code %0d)", segment, trail, field(corr, segment)));
  endtask

  // Trim, read out and write back in normal mode
  task automatic case_full_readout();
    int errors;
    int sequence_errors;
    int delay;
    int stream_errors;
    int written_errors;
    real expected_vout;
    string detail;
    logic [BITS-1:0] stream;
    logic [BITS-1:0] written;
    use_params("spread");
    reset_logic(3);
    follow_trim(0, 1'b1, sequence_errors, stream, delay);
    check_segments(1, SEGMENTS, 1'b1, BOUND, errors, detail);

    // Compare the stream with the stored codes
    written = written_back(stream);
    stream_errors = 0;
    for (int k = 1; k <= SEGMENTS; k++)
      if (field(written, k) != field(corr, k)) begin
        $display("  segment %0d read out as %0d, stored %0d", k, field(written, k), field(corr, k));
        stream_errors++;
      end

    // Write back and convert in normal mode
    @(negedge clk);
    test_mode = 1'b0;
    trim_code = written;
    code = 10'd64;
    #1;
    written_errors = 0;
    for (int k = 1; k <= SEGMENTS; k++)
      if (field(corr, k) != field(written, k)) begin
        $display("  segment %0d takes %0d in normal mode, written %0d", k, field(corr, k), field(written, k));
        written_errors++;
      end
    repeat (2) @(negedge clk);
    expected_vout = level(1, field(written, 1));
    if ((vout - expected_vout < 0.0 ? expected_vout - vout : vout - expected_vout) > 1.0e-9) begin
      $display("  code 64 gives %.6f mV, segment 1 at its code %.6f mV", vout * 1.0e3, expected_vout * 1.0e3);
      written_errors++;
    end
    report("full_trim_readout", errors + sequence_errors + stream_errors + written_errors,
           $sformatf("(%0d cycles to the start bit, %0d segments read back wrong, %0d wrong in normal mode) %s",
                     delay + FULL_CYCLES, stream_errors, written_errors, detail));
    trim_code = {SEGMENTS{6'b010011}};
    code = '0;
  endtask

  // Power up in test mode, reset with three cycles of test_mode low, then trim
  task automatic case_power_up();
    int errors;
    int sequence_errors;
    int code_errors;
    int unknown_before;
    int unknown_after;
    int preset_errors;
    int delay;
    string detail;
    logic [BITS-1:0] stream;
    #1;
    use_params("plus");
    repeat (4) @(negedge clk);
    unknown_before = unknown_bits();
    errors = 0;
    if (unknown_before == 0) begin
      $display("  no unknown bit after power-up in test mode");
      errors++;
    end
    reset_logic(3);
    unknown_after = unknown_bits();
    preset_errors = idle_errors();
    for (int k = 1; k <= SEGMENTS; k++) if (field(corr, k) != PRESET) preset_errors++;
    if (unknown_after != 0 || preset_errors != 0) begin
      $display("  %0d unknown bits and %0d bits off idle after reset", unknown_after, preset_errors);
      errors++;
    end
    follow_trim(0, 1'b1, sequence_errors, stream, delay);
    check_segments(1, SEGMENTS, 1'b1, BOUND, code_errors, detail);
    if (written_back(stream) !== corr) begin
      $display("  readout differs from the stored codes");
      errors++;
    end
    report("power_up_unknown", errors + sequence_errors + code_errors,
           $sformatf("(%0d unknown bits before reset, %0d after) %s", unknown_before, unknown_after, detail));
  endtask

  // Give trim_start its edge as test_mode rises
  // The tester's procedure gives no wait between the two, so the case also finds the
  // first cycle after the rise at which an edge is taken.
  task automatic case_start_with_mode();
    int errors;
    int delay;
    int earliest;
    string detail;
    errors = 0;
    earliest = -1;
    use_params("plus");
    for (int wait_cycles = 0; wait_cycles <= 4 && earliest < 0; wait_cycles++) begin
      @(negedge clk);
      trim_start = 1'b0;
      test_mode = 1'b0;
      repeat (3) @(posedge clk);
      @(negedge clk);
      test_mode = 1'b1;
      repeat (wait_cycles) @(negedge clk);
      code = {4'd8, 6'd0};
      trim_start = 1'b1;
      wait_trim(delay);
      if (dut.trim === 1'b1) begin
        earliest = wait_cycles;
        repeat (2 * CYCLES_PER_SEGMENT) @(negedge clk);
      end
      trim_start = 1'b0;
    end
    if (earliest != 0) errors++;
    if (earliest < 0) detail = "(no edge within 4 cycles of the test_mode rise started a trim)";
    else detail = $sformatf("(an edge %0d cycles after the test_mode rise is the first taken)", earliest);
    report("start_with_mode_rise", errors, detail);
  endtask

  // Check that the logic stays quiet after a readout and that the readout matches the codes
  task automatic check_quiet_readout(input logic [BITS-1:0] stream, inout int errors);
    int late;
    late = 0;
    repeat (QUIET_CYCLES) begin
      @(negedge clk);
      if (dut.trim !== 1'b0 || trim_sdo !== 1'b0) late++;
    end
    if (late != 0) begin
      $display("  trim or trim_sdo high in %0d cycles after the readout", late);
      errors++;
    end
    if (written_back(stream) !== corr) begin
      $display("  readout differs from the stored codes");
      errors++;
    end
  endtask

  // Raise trim_start again during a search
  // The sequencer takes an edge only when idle: the trim goes on unchanged, and the
  // edge is not kept for later.
  task automatic case_restart_in_search();
    int errors;
    int code_errors;
    int high;
    int wrong_segment;
    int delay;
    string detail;
    logic [BITS-1:0] stream;
    use_params("minus");
    reset_logic(3);
    clear_records();
    errors = 0;
    raise_start(0);
    wait_trim(delay);

    // Pulse trim_start with segment 9 selected, in segment 5
    high = 0;
    wrong_segment = 0;
    while (dut.trim === 1'b1 && high < 2 * FULL_CYCLES) begin
      if (high == 4 * CYCLES_PER_SEGMENT + 6) trim_start = 1'b0;
      if (high == 4 * CYCLES_PER_SEGMENT + 9) begin
        code = {4'd9, 6'd0};
        trim_start = 1'b1;
      end
      if (dut.seg !== 4'(high / CYCLES_PER_SEGMENT + 1)) wrong_segment++;
      high++;
      @(negedge clk);
    end
    if (wrong_segment != 0 || high != FULL_CYCLES) begin
      $display("  trim ran %0d cycles with %0d cycles on the wrong segment", high, wrong_segment);
      errors++;
    end
    if (trim_sdo !== 1'b1) begin
      $display("  no start bit");
      errors++;
    end
    for (int i = BITS - 1; i >= 0; i--) begin
      @(negedge clk);
      stream[i] = trim_sdo;
    end
    check_quiet_readout(stream, errors);
    check_segments(1, SEGMENTS, 1'b1, BOUND, code_errors, detail);
    report("restart_in_search", errors + code_errors, $sformatf("(edge ignored, no trim after the readout) %s", detail));
    trim_start = 1'b0;
  endtask

  // Raise trim_start again during the readout
  // The edge is ignored as in a search.
  task automatic case_restart_in_readout();
    int errors;
    int delay;
    int started;
    int cycles;
    logic [BITS-1:0] stream;
    use_params("minus");
    reset_logic(3);
    errors = 0;
    raise_start(0);
    wait_trim(delay);
    trim_start = 1'b0;
    cycles = 0;
    while (dut.trim === 1'b1 && cycles < 2 * FULL_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    for (int i = BITS - 1; i >= 0; i--) begin
      @(negedge clk);
      if (i == BITS - 20) begin
        code = {4'd3, 6'd0};
        trim_start = 1'b1;
      end
      stream[i] = trim_sdo;
    end
    check_quiet_readout(stream, errors);

    // A fresh edge once idle starts a trim
    trim_start = 1'b0;
    repeat (2) @(negedge clk);
    raise_start(3);
    wait_trim(delay);
    started = dut.trim === 1'b1;
    trim_start = 1'b0;
    repeat (2 * CYCLES_PER_SEGMENT) @(negedge clk);
    if (!started || dut.trim !== 1'b0) begin
      $display("  an edge after the readout did not give one single-segment trim");
      errors++;
    end
    report("restart_in_readout", errors, "(edge ignored, readout intact, a later edge starts a trim)");
  endtask

  // Drop test_mode with trim_start held high
  // Outputs go idle at once; after three cycles low the codes are back at 32 and
  // nothing restarts.
  task automatic mode_drop_checks(output int errors);
    int started;
    errors = 0;
    #7;
    test_mode = 1'b0;
    #1;
    if (idle_errors() != 0) begin
      $display("  outputs still active 1 ns after test_mode fell");
      errors++;
    end
    if (corr !== trim_code) begin
      $display("  corr does not take trim_code 1 ns after test_mode fell");
      errors++;
    end
    if (vref != 0.0) begin
      $display("  replica still driven 1 ns after test_mode fell");
      errors++;
    end
    repeat (3) @(posedge clk);
    @(negedge clk) test_mode = 1'b1;
    started = 0;
    repeat (20) begin
      @(negedge clk);
      if (dut.trim !== 1'b0 || trim_sdo !== 1'b0) started++;
    end
    if (started != 0) begin
      $display("  trim or trim_sdo high in %0d cycles with trim_start held", started);
      errors++;
    end
    for (int k = 1; k <= SEGMENTS; k++)
      if (field(corr, k) != PRESET) begin
        $display("  segment %0d holds %0d, not 32", k, field(corr, k));
        errors++;
      end
  endtask

  // Drop test_mode in a search, then trim one segment
  task automatic case_drop_in_search();
    logic placed;
    int errors;
    int trim_errors;
    int code_errors;
    int delay;
    string detail;
    logic [BITS-1:0] stream;
    use_params("plus");
    reset_logic(3);
    trim_code = {SEGMENTS{6'b010110}};
    raise_start(0);
    wait_trim(delay);
    repeat (5 * CYCLES_PER_SEGMENT + 9) @(negedge clk);
    placed = dut.seg === 4'd6 && dut.trim === 1'b1;
    mode_drop_checks(errors);
    if (!placed) begin
      $display("  not in segment 6 before the drop");
      errors++;
    end
    trim_start = 1'b0;
    repeat (2) @(negedge clk);
    follow_trim(6, 1'b1, trim_errors, stream, delay);
    check_segments(6, 6, 1'b1, BOUND, code_errors, detail);
    report("drop_in_search", errors + trim_errors + code_errors, $sformatf("(then segment 6 trims to %0d) %s",
                                                            field(corr, 6), detail));
    trim_code = {SEGMENTS{6'b010011}};
  endtask

  // Drop test_mode in the readout
  task automatic case_drop_in_readout();
    logic placed;
    int errors;
    int delay;
    int cycles;
    int sent;
    use_params("plus");
    reset_logic(3);
    trim_code = {SEGMENTS{6'b101001}};
    raise_start(0);
    wait_trim(delay);
    cycles = 0;
    while (dut.trim === 1'b1 && cycles < 2 * FULL_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    repeat (40) @(negedge clk);
    placed = dut.logic_core.reading === 1'b1;
    mode_drop_checks(errors);
    if (!placed) begin
      $display("  not in the readout before the drop");
      errors++;
    end
    sent = 0;
    repeat (QUIET_CYCLES) begin
      @(negedge clk);
      if (trim_sdo !== 1'b0) sent++;
    end
    if (sent != 0) begin
      $display("  readout resumed for %0d cycles", sent);
      errors++;
    end
    report("drop_in_readout", errors, "(outputs idle at once, codes back at 32, no restart)");
    trim_start = 1'b0;
    trim_code = {SEGMENTS{6'b010011}};
  endtask

  // Count rising edges until the trim begins, reading 1 ns after each edge
  task automatic edges_to_trim(output int edges);
    edges = 0;
    while (dut.trim !== 1'b1 && edges < START_LIMIT) begin
      @(posedge clk);
      #1;
      edges++;
    end
  endtask

  // Check that no trim runs and trim_sdo stays low, and that the stored codes do not move
  task automatic check_no_trim(input int cycles, input logic [BITS-1:0] codes, inout int errors);
    int active;
    active = 0;
    repeat (cycles) begin
      @(negedge clk);
      if (dut.trim !== 1'b0 || trim_sdo !== 1'b0) active++;
    end
    if (active != 0) begin
      $display("  trim or trim_sdo high in %0d of %0d cycles", active, cycles);
      errors++;
    end
    for (int k = 1; k <= SEGMENTS; k++)
      if (field(corr, k) != field(codes, k)) begin
        $display("  segment %0d moved from %0d to %0d", k, field(codes, k), field(corr, k));
        errors++;
      end
  endtask

  // Follow a single-segment trim that has just begun, and check its code and the others
  task automatic check_single_trim(input int select, input logic [BITS-1:0] previous, inout int errors);
    int code_errors;
    string detail;
    logic [BITS-1:0] stream;
    @(negedge clk);
    code = {4'd0, 6'd0};
    follow_sequence(select, errors, stream);
    check_segments(select, select, 1'b1, BOUND, code_errors, detail);
    errors += code_errors;
    for (int k = 1; k <= SEGMENTS; k++)
      if (k != select && field(corr, k) != field(previous, k)) begin
        $display("  segment %0d moved from %0d to %0d", k, field(previous, k), field(corr, k));
        errors++;
      end
  endtask

  // Raise trim_start and test_mode 2 ns either side of one clock edge
  // The trim must begin on the third edge after the later of the two.
  task automatic case_skew(input string name, input logic mode_first, input int select);
    int errors;
    int edges;
    string first;
    logic [BITS-1:0] previous;
    use_params("plus");
    reset_logic(3);
    clear_records();
    errors = 0;
    previous = corr;

    // Reset with both pins low, then raise them across an edge
    @(negedge clk);
    test_mode = 1'b0;
    repeat (3) @(posedge clk);
    code = {4'(select), 6'd0};
    #(PERIOD - SKEW);
    if (mode_first) test_mode = 1'b1;
    else trim_start = 1'b1;
    @(posedge clk);
    #(SKEW);
    if (mode_first) trim_start = 1'b1;
    else test_mode = 1'b1;

    edges_to_trim(edges);
    if (dut.trim !== 1'b1) begin
      $display("  no trim within %0d edges of the later pin", START_LIMIT);
      errors++;
    end else begin
      if (edges != SYNC_CYCLES) begin
        $display("  trim began on edge %0d after the later pin, not %0d", edges, SYNC_CYCLES);
        errors++;
      end
      trim_start = 1'b0;
      check_single_trim(select, previous, errors);
    end
    trim_start = 1'b0;
    first = mode_first ? "test_mode" : "trim_start";
    report(name, errors, $sformatf("(%s first, trim of segment %0d on edge %0d after the later pin, code %0d)",
                                   first, select, edges, field(corr, select)));
  endtask

  // Raise trim_start in the reset and hold it until the trim begins
  task automatic case_start_in_reset();
    int errors;
    int edges;
    logic [BITS-1:0] previous;
    use_params("plus");
    reset_logic(3);
    clear_records();
    errors = 0;
    previous = corr;
    @(negedge clk);
    test_mode = 1'b0;
    repeat (2) @(negedge clk);
    code = {4'd12, 6'd0};
    trim_start = 1'b1;
    repeat (3) @(negedge clk);
    test_mode = 1'b1;
    edges_to_trim(edges);
    if (dut.trim !== 1'b1) begin
      $display("  no trim within %0d edges of the test_mode rise", START_LIMIT);
      errors++;
    end else begin
      if (edges != SYNC_CYCLES) begin
        $display("  trim began on edge %0d after the test_mode rise, not %0d", edges, SYNC_CYCLES);
        errors++;
      end
      trim_start = 1'b0;
      check_single_trim(12, previous, errors);
    end
    trim_start = 1'b0;
    report("start_in_reset", errors, $sformatf("(trim of segment 12 on edge %0d after the test_mode rise)", edges));
  endtask

  // Give trim_start the shortest stated pulse at several phases of the clock
  // Each pulse must start exactly one trim, on the third edge after its rise.
  task automatic case_short_pulse();
    int errors;
    int edges;
    int offsets [0:4] = '{1, 13, 25, 37, 49};
    int selects [0:4] = '{2, 5, 9, 13, 15};
    string taken;
    logic [BITS-1:0] previous;
    use_params("zero");
    reset_logic(3);
    clear_records();
    errors = 0;
    taken = "";
    for (int i = 0; i < 5; i++) begin
      previous = corr;
      @(posedge clk);
      #(offsets[i]);
      code = {4'(selects[i]), 6'd0};
      trim_start = 1'b1;
      fork
        #(MIN_PULSE) trim_start = 1'b0;
      join_none
      edges_to_trim(edges);
      taken = {taken, $sformatf(" %0d", edges)};
      if (dut.trim !== 1'b1) begin
        $display("  pulse %0d ns after an edge started no trim", offsets[i]);
        errors++;
      end else begin
        if (edges != SYNC_CYCLES) begin
          $display("  pulse %0d ns after an edge: trim on edge %0d, not %0d", offsets[i], edges, SYNC_CYCLES);
          errors++;
        end
        check_single_trim(selects[i], previous, errors);
      end
    end
    report("short_pulse", errors, $sformatf("(%.0f ns pulses at 1 to 49 ns after an edge, trims on edges%s)",
                                            MIN_PULSE, taken));
  endtask

  // Raise trim_start in one of the last cycles of a single-segment trim
  // The pin is held high past the end or pulsed at the shortest stated width, and neither
  // may start another trim. A start given after the pin has been low then trims as usual.
  task automatic case_start_late_in_trim(input int ahead);
    int errors;
    int high;
    int delay;
    int retrims;
    logic [BITS-1:0] after;
    use_params("minus");
    errors = 0;
    for (int held = 0; held < 2; held++) begin
      reset_logic(3);
      raise_start(5);
      wait_trim(delay);
      trim_start = 1'b0;
      high = 0;
      while (dut.trim === 1'b1 && high < 2 * CYCLES_PER_SEGMENT) begin
        if (high == CYCLES_PER_SEGMENT - ahead) begin
          code = {4'd9, 6'd0};
          trim_start = 1'b1;
          if (!held) begin
            fork
              #(MIN_PULSE) trim_start = 1'b0;
            join_none
          end
        end
        high++;
        @(negedge clk);
      end
      if (high != CYCLES_PER_SEGMENT) begin
        $display("  first trim high for %0d cycles", high);
        errors++;
      end
      after = corr;
      if (held) begin
        fork
          #(HOLD_CYCLES * PERIOD) trim_start = 1'b0;
        join_none
      end
      check_no_trim(QUIET_CYCLES, after, errors);
      if (field(corr, 9) != PRESET) begin
        $display("  segment 9 holds %0d, not 32", field(corr, 9));
        errors++;
      end
    end

    // A fresh start after the pin was low
    raise_start(9);
    wait_trim(delay);
    trim_start = 1'b0;
    retrims = 0;
    while (dut.trim === 1'b1 && retrims < 2 * CYCLES_PER_SEGMENT) begin
      retrims++;
      @(negedge clk);
    end
    if (delay != SYNC_CYCLES || retrims != CYCLES_PER_SEGMENT) begin
      $display("  a later start gave a trim %0d cycles long after %0d cycles", retrims, delay);
      errors++;
    end
    report($sformatf("start_late_in_trim_%0d", ahead), errors,
           $sformatf("(edge %0d cycles before the end, held and pulsed, ignored; a later start trims)", ahead));
  endtask

  // Raise trim_start in one of the last cycles of the readout
  task automatic case_start_late_in_readout(input int ahead);
    int errors;
    int delay;
    int cycles;
    logic [BITS-1:0] stream;
    logic [BITS-1:0] after;
    use_params("minus");
    errors = 0;
    for (int held = 0; held < 2; held++) begin
      reset_logic(3);
      raise_start(0);
      wait_trim(delay);
      trim_start = 1'b0;
      cycles = 0;
      while (dut.trim === 1'b1 && cycles < 2 * FULL_CYCLES) begin
        @(negedge clk);
        cycles++;
      end
      if (trim_sdo !== 1'b1) begin
        $display("  no start bit");
        errors++;
      end
      for (int i = BITS - 1; i >= 0; i--) begin
        @(negedge clk);
        stream[i] = trim_sdo;
        if (i == ahead - 1) begin
          code = {4'd0, 6'd0};
          trim_start = 1'b1;
          fork
            #(held ? HOLD_CYCLES * PERIOD : MIN_PULSE) trim_start = 1'b0;
          join_none
        end
      end
      after = corr;
      if (written_back(stream) !== after) begin
        $display("  readout differs from the stored codes");
        errors++;
      end
      check_no_trim(QUIET_CYCLES, after, errors);
    end
    report($sformatf("start_late_in_readout_%0d", ahead), errors,
           $sformatf("(edge %0d cycles before the end, held and pulsed, ignored)", ahead));
  endtask

  // Raise trim_start in the first cycle after a trim or a readout ends
  // The pin was low at the edge that ended it, so the start is armed and taken.
  task automatic case_start_after_end();
    int errors;
    int delay;
    int cycles;
    string detail;
    logic [BITS-1:0] stream;
    use_params("minus");
    reset_logic(3);
    errors = 0;
    detail = "";
    for (int full = 0; full < 2; full++) begin
      raise_start(full ? 0 : 5);
      wait_trim(delay);
      trim_start = 1'b0;
      cycles = 0;
      while (dut.trim === 1'b1 && cycles < 2 * FULL_CYCLES) begin
        @(negedge clk);
        cycles++;
      end
      if (full) repeat (BITS + 1) @(negedge clk);
      if (dut.trim !== 1'b0 || trim_sdo !== 1'b0) begin
        $display("  still busy %0d cycles after the trim began", cycles);
        errors++;
      end
      clear_records();
      code = {4'd9, 6'd0};
      trim_start = 1'b1;
      wait_trim(delay);
      trim_start = 1'b0;
      if (dut.trim !== 1'b1 || delay != SYNC_CYCLES) begin
        $display("  a start in the first idle cycle after the %s gave no trim within %0d cycles",
                 full ? "readout" : "trim", delay);
        errors++;
      end else begin
        follow_sequence(9, errors, stream);
      end
      detail = {detail, $sformatf(" %0d", delay)};
    end
    report("start_after_end", errors, $sformatf("(starts after a trim and after a readout taken in%s cycles)", detail));
  endtask

  // Trim with the comparator's noise
  // A decision errs only where the noise exceeds the trial's distance from the threshold,
  // and the search then ends no further from its noiseless result than that noise. The
  // bound widens by four sigma, which covers the 180 decisions of a trim with 99% odds.
  task automatic case_noise();
    int errors;
    int sequence_errors;
    int delay;
    real bound;
    string detail;
    logic [BITS-1:0] stream;
    use_params("noise");
    reset_logic(3);
    follow_trim(0, 1'b1, sequence_errors, stream, delay);
    bound = BOUND + NOISE_SIGMAS * comparator_noise / step(1);
    check_segments(1, SEGMENTS, 1'b0, bound, errors, detail);
    if (!(comparator_noise > 0.0)) begin
      $display("  the noise is off in these readings");
      errors++;
    end
    report("noise_seed_5", errors + sequence_errors, detail);
  endtask

  // Stop a bench that hangs
  initial begin
    #(WATCHDOG);
    $fatal(1, "logic: still running at %.0f us", WATCHDOG / 1.0e3);
  end

  initial begin
    if (!$value$plusargs("logic_params=%s", params_dir)) $fatal(1, "logic: no +logic_params=FOLDER");
    $display("logic: trim logic in the model, %0d segments of %0d bits", SEGMENTS, WIDTH);
    case_power_up();
    case_segments("offset_zero", "zero");
    case_segments("offset_plus", "plus");
    case_segments("offset_minus", "minus");
    case_segments("offset_wide", "wide");
    case_tie("tie_odd_segment_a_high", "tie_plus", 3);
    case_tie("tie_odd_segment_a_low", "tie_minus", 3);
    case_tie("tie_even_segment_a_high", "tie_plus", 6);
    case_tie("tie_even_segment_a_low", "tie_minus", 6);
    case_saturate("saturate_at_63", 4, CODES - 1);
    case_saturate("saturate_at_0", 11, 0);
    case_full_readout();
    case_restart_in_search();
    case_restart_in_readout();
    case_drop_in_search();
    case_drop_in_readout();
    case_start_with_mode();
    case_skew("start_skew_pin_first", 1'b0, 8);
    case_skew("start_skew_mode_first", 1'b1, 8);
    case_start_in_reset();
    case_short_pulse();
    for (int ahead = 1; ahead <= 3; ahead++) case_start_late_in_trim(ahead);
    for (int ahead = 1; ahead <= 3; ahead++) case_start_late_in_readout(ahead);
    case_start_after_end();
    case_noise();
    $display("logic: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
