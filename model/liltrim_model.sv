// Liltrim real-number model

`timescale 1ns / 1ps

// Currents are in amperes, transfers in ohms, voltages in volts. Every value
// comes from a parameter file of transistor readings, one "name value" or
// "name index value" a line, named by the plusarg +liltrim_params=FILE:
//
// | name                    | index        | meaning                                                    |
// |-------------------------|--------------|------------------------------------------------------------|
// | segment_current         | 1 to 15      | segment alone on the main ladder, correction at code 0     |
// | segment_level           | 1 to 15      | vout at which segment_current was read                     |
// | segment_slope           | 1 to 15      | change of the segment current per volt of vout             |
// | correction_bit          | 6(k-1) + b   | bit b of segment k's correction source, at the trim level  |
// | correction_transfer     | 1 to 15      | segment k's correction current to vout, from codes 0 and 63 |
// | segment_cross           | 1 to 15      | vref per ampere of segment k on the main ladder, in trim   |
// | lsb_current             | 0 to 5       | LSB cell j                                                 |
// | lsb_level               |              | vout of the LSB section alone, where lsb_current was read  |
// | lsb_slope               |              | relative change of every LSB current per volt of vout      |
// | dummy_current           |              | dummy source, into the replica's node 0                    |
// | main_transfer           | 0 to 5       | main ladder, node j to vout                                |
// | replica_transfer        | 0 to 5       | replica ladder, node j to vref                             |
// | replica_cross           |              | vout per ampere of the loaded replica, in trim             |
// | comparator_offset       |              | input difference at which the comparator balances          |
// | comparator_noise        |              | rms input noise of one decision                            |
// | noise_seed              |              | seed of the decision noise                                 |
module liltrim_model #(
  parameter int SEGMENTS = 15,
  parameter int WIDTH = 6,
  parameter int LSB_BITS = 6
) (
  input  logic                      clk,
  input  logic                      test_mode,
  input  logic                      trim_start,
  input  logic [9:0]                code,
  input  logic [SEGMENTS*WIDTH-1:0] trim_code,
  output logic                      trim_sdo,
  output logic [SEGMENTS*WIDTH-1:0] corr,
  output real                       vout,
  output real                       vref
);

  localparam real DECISION_DELAY = 5.0;

  // Transistor readings
  real segment_current [1:SEGMENTS];
  real segment_level [1:SEGMENTS];
  real segment_slope [1:SEGMENTS];
  real correction_bit [0:SEGMENTS*WIDTH-1];
  real correction_transfer [1:SEGMENTS];
  real segment_cross [1:SEGMENTS];
  real lsb_current [0:LSB_BITS-1];
  real lsb_level;
  real lsb_slope;
  real dummy_current;
  real main_transfer [0:LSB_BITS-1];
  real replica_transfer [0:LSB_BITS-1];
  real replica_cross;
  real comparator_offset;
  real comparator_noise;
  integer noise_seed;
  bit loaded = 1'b0;

  logic       trim;
  logic [3:0] seg;
  logic       swap;
  logic       cmp_en;
  logic       cmp;
  logic [9:0] code_held;

  // Read the parameter file
  task automatic load(input string path);
    integer handle;
    integer count;
    integer index;
    int     lines;
    real    value;
    logic [8*24-1:0] name;
    logic [8*200-1:0] line;
    logic [6:0] scalars;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "liltrim_model: cannot open %s", path);
    lines = 0;
    scalars = '0;
    while (!$feof(handle)) begin
      line = '0;
      count = $fgets(line, handle);
      name = '0;
      if (count <= 1 || $sscanf(line, "%s", name) != 1 || name[7:0] == "#") continue;
      if (name == "segment_current" || name == "segment_level" || name == "segment_slope" ||
          name == "correction_bit" || name == "correction_transfer" || name == "segment_cross" ||
          name == "lsb_current" || name == "main_transfer" || name == "replica_transfer") begin
        count = $sscanf(line, "%s %d %f", name, index, value);
        if (count != 3) $fatal(1, "liltrim_model: unreadable line in %s: %s", path, line);
      end else begin
        index = 0;
        count = $sscanf(line, "%s %f", name, value);
        if (count != 2) $fatal(1, "liltrim_model: unreadable line in %s: %s", path, line);
      end
      lines++;
      case (name)
        "segment_current":     segment_current[index] = value;
        "segment_level":       segment_level[index] = value;
        "segment_slope":       segment_slope[index] = value;
        "correction_bit":      correction_bit[index] = value;
        "correction_transfer": correction_transfer[index] = value;
        "segment_cross":       segment_cross[index] = value;
        "lsb_current":         lsb_current[index] = value;
        "lsb_level":           begin lsb_level = value; scalars[0] = 1'b1; end
        "lsb_slope":           begin lsb_slope = value; scalars[1] = 1'b1; end
        "dummy_current":       begin dummy_current = value; scalars[2] = 1'b1; end
        "main_transfer":       main_transfer[index] = value;
        "replica_transfer":    replica_transfer[index] = value;
        "replica_cross":       begin replica_cross = value; scalars[3] = 1'b1; end
        "comparator_offset":   begin comparator_offset = value; scalars[4] = 1'b1; end
        "comparator_noise":    begin comparator_noise = value; scalars[5] = 1'b1; end
        "noise_seed":          begin noise_seed = integer'(value); scalars[6] = 1'b1; end
        default: $fatal(1, "liltrim_model: unknown parameter %s in %s", name, path);
      endcase
    end
    $fclose(handle);

    // Reject a file that repeats one reading and lacks another
    if (scalars != '1)
      $fatal(1, "liltrim_model: scalar parameters missing in %s (found mask %b of lsb_level, lsb_slope, dummy_current, replica_cross, comparator_offset, comparator_noise, noise_seed, last first)",
             path, scalars);
    for (int k = 1; k <= SEGMENTS; k++)
      if (!(segment_current[k] > 0.0 && segment_level[k] > 0.0 && correction_transfer[k] > 0.0))
        $fatal(1, "liltrim_model: segment %0d has no current, level or correction transfer in %s", k, path);
    for (int j = 0; j < LSB_BITS; j++)
      if (!(lsb_current[j] > 0.0 && main_transfer[j] > 0.0 && replica_transfer[j] > 0.0))
        $fatal(1, "liltrim_model: LSB cell or ladder node %0d missing in %s", j, path);
    for (int i = 0; i < SEGMENTS * WIDTH; i++)
      if (!(correction_bit[i] > 0.0))
        $fatal(1, "liltrim_model: correction bit %0d missing in %s", i, path);
    if (lines != 5 * SEGMENTS + SEGMENTS * WIDTH + 3 * LSB_BITS + 7)
      $fatal(1, "liltrim_model: %0d parameters in %s, expected %0d", lines, path,
             5 * SEGMENTS + SEGMENTS * WIDTH + 3 * LSB_BITS + 7);
    loaded = 1'b1;
  endtask

  initial begin
    string path;
    if (!$value$plusargs("liltrim_params=%s", path))
      $fatal(1, "liltrim_model: no +liltrim_params=FILE");
    load(path);
  end

  // Correction current of segment k at code c, at the trim level
  function automatic real correction(input int k, input logic [WIDTH-1:0] c);
    real sum = 0.0;
    for (int b = 0; b < WIDTH; b++)
      if (c[b]) sum += correction_bit[(k - 1) * WIDTH + b];
    return sum;
  endfunction

  // Main ladder output
  // Every source is a straight line in vout, and the correction current passes the
  // segment's cascode in the same proportion as the unit current. The superposition
  // is linear in vout, so vout = fixed / (1 - slope).
  function automatic real main_output(input int first, input int last, input logic [LSB_BITS-1:0] lsb,
                                      input logic [SEGMENTS*WIDTH-1:0] codes);
    real fixed = 0.0;
    real slope = 0.0;
    real level;
    real scale;
    real lsb_sum = 0.0;
    for (int k = first; k <= last; k++) begin
      level = main_transfer[LSB_BITS - 1] * segment_current[k]
            + correction_transfer[k] * correction(k, codes[(k - 1) * WIDTH +: WIDTH]);
      scale = segment_slope[k] / segment_current[k];
      fixed += level * (1.0 - scale * segment_level[k]);
      slope += level * scale;
    end
    for (int j = 0; j < LSB_BITS; j++)
      if (lsb[j]) lsb_sum += main_transfer[j] * lsb_current[j];
    fixed += lsb_sum * (1.0 - lsb_slope * lsb_level);
    slope += lsb_sum * lsb_slope;
    return fixed / (1.0 - slope);
  endfunction

  // Replica ladder in trim: six LSB cells and the dummy
  function automatic real replica_current();
    real sum = dummy_current;
    for (int j = 0; j < LSB_BITS; j++) sum += lsb_current[j];
    return sum;
  endfunction

  function automatic real replica_output();
    real sum = replica_transfer[0] * dummy_current;
    for (int j = 0; j < LSB_BITS; j++) sum += replica_transfer[j] * lsb_current[j];
    return sum;
  endfunction

  // Trim levels with the drop that each ladder's current puts under the other
  function automatic real trim_output(input int k, input logic [SEGMENTS*WIDTH-1:0] codes);
    return main_output(k, k, '0, codes) + replica_cross * replica_current();
  endfunction

  function automatic real trim_reference(input int k, input logic [SEGMENTS*WIDTH-1:0] codes);
    return replica_output()
         + segment_cross[k] * (segment_current[k] + correction(k, codes[(k - 1) * WIDTH +: WIDTH]));
  endfunction

  // Conversion code, one clock late
  always_ff @(posedge clk) code_held <= code;

  // Output
  always_comb begin
    if (!loaded) begin
      vout = 0.0;
      vref = 0.0;
    end else if (trim) begin
      vout = trim_output(int'(seg), corr);
      vref = trim_reference(int'(seg), corr);
    end else begin
      vout = main_output(1, int'(code_held[9:6]), code_held[5:0], corr);
      vref = 0.0;
    end
  end

  // Comparator, strobed on the rising edge
  // The inputs are read before the logic's update at the same edge, as the latch does.
  always @(posedge clk) begin
    real difference;
    real noise;
    logic decision;
    if (cmp_en === 1'b1) begin
      difference = swap ? vref - vout : vout - vref;
      noise = comparator_noise * real'($dist_normal(noise_seed, 0, 1000000)) / 1.0e6;
      decision = difference - comparator_offset + noise > 0.0;
    end else begin
      decision = 1'b0;
    end
    #(DECISION_DELAY) cmp = decision;
  end

  // Trim logic
  liltrim_trim #(
    .SEGMENTS(SEGMENTS),
    .WIDTH(WIDTH)
  ) logic_core (
    .clk(clk),
    .test_mode(test_mode),
    .trim_start(trim_start),
    .code_msb(code[9:6]),
    .cmp(cmp),
    .trim_code(trim_code),
    .trim(trim),
    .seg(seg),
    .swap(swap),
    .cmp_en(cmp_en),
    .corr(corr),
    .trim_sdo(trim_sdo)
  );

endmodule
