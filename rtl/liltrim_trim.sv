// Liltrim trim logic

`timescale 1ns / 1ps

module liltrim_trim #(
  parameter int SEGMENTS = 15,
  parameter int WIDTH = 6
) (
  input  logic                      clk,
  input  logic                      test_mode,
  input  logic                      trim_start,
  input  logic [3:0]                code_msb,
  input  logic                      cmp,
  input  logic [SEGMENTS*WIDTH-1:0] trim_code,
  output logic                      trim,
  output logic [3:0]                seg,
  output logic                      swap,
  output logic                      cmp_en,
  output logic [SEGMENTS*WIDTH-1:0] corr,
  output logic                      trim_sdo
);

  // Search schedule, as phases of one segment
  localparam int A_FIRST = 3;
  localparam int A_LAST = 2 * WIDTH + 1;
  localparam int B_FIRST = 2 * WIDTH + 4;
  localparam int B_LAST = 4 * WIDTH + 2;
  localparam int LAST_PHASE = 4 * WIDTH + 3;

  localparam int PHASE_BITS = $clog2(LAST_PHASE + 1);
  localparam int SEGMENT_BITS = $clog2(SEGMENTS + 2);
  localparam int BIT_BITS = $clog2(WIDTH);
  localparam int POINTER_BITS = $clog2(SEGMENTS * WIDTH + WIDTH);
  localparam logic [WIDTH-1:0] PRESET = WIDTH'(1) << (WIDTH - 1);

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [1:0] start_sync;
  logic       start_level;
  logic       idle;
  logic       was_idle;
  logic       armed;
  logic       start;

  logic                      searching;
  logic                      reading;
  logic                      full_sequence;
  logic [PHASE_BITS-1:0]     phase;
  logic [SEGMENT_BITS-1:0]   segment;
  logic [SEGMENT_BITS-1:0]   last_segment;
  logic [WIDTH-1:0]          trial;
  logic [WIDTH-1:0]          mask;
  logic [WIDTH-1:0]          code_a;
  logic                      decision;
  logic [BIT_BITS-1:0]       bit_index;
  logic [POINTER_BITS-1:0]   read_pointer;
  logic [SEGMENTS*WIDTH-1:0] stored_codes;
  logic                      store;

  logic             in_search_a;
  logic             in_search_b;
  logic             decide;
  logic             keep;
  logic [WIDTH-1:0] kept;
  logic [WIDTH-1:0] mean;

  // Synchronise reset release
  always_ff @(posedge clk or negedge test_mode)
    if (!test_mode) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Synchronise trim_start
  always_ff @(posedge clk)
    start_sync <= {start_sync[0], trim_start};

  assign start_level = start_sync[1];
  assign idle = !searching && !reading;
  assign start = idle && armed && start_level;

  // Note whether the synchronised sample was taken while idle
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) was_idle <= 1'b1;
    else was_idle <= idle;

  // Arm a start on a low sample taken while idle
  // A sample counts only if it was taken at or after the edge that ended the last trim, so a
  // pin raised in the last cycles of a trim or readout starts nothing. The flip-flop has no
  // reset and arms while test_mode is low, so a pin raised before test_mode is taken once the
  // reset is released, and a pin held high through the reset is not.
  always_ff @(posedge clk)
    if (!idle) armed <= 1'b0;
    else if (was_idle && !start_level) armed <= 1'b1;

  // Capture the comparator on the falling edge after its strobe
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) decision <= 1'b0;
    else decision <= cmp;

  // Decide the trial bit
  assign in_search_a = phase >= PHASE_BITS'(A_FIRST) && phase <= PHASE_BITS'(A_LAST);
  assign in_search_b = phase >= PHASE_BITS'(B_FIRST) && phase <= PHASE_BITS'(B_LAST);
  assign decide = searching && ((in_search_a && phase[0]) || (in_search_b && !phase[0]));
  assign keep = swap ? decision : !decision;
  assign kept = keep ? trial : (trial & ~mask);

  // Round the mean of both searches up
  assign mean = (code_a >> 1) + (kept >> 1) + WIDTH'(code_a[0] | kept[0]);
  assign store = decide && phase == PHASE_BITS'(B_LAST);

  // Sequencer
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      searching <= 1'b0;
      reading <= 1'b0;
      full_sequence <= 1'b0;
      phase <= '0;
      segment <= '0;
      last_segment <= '0;
      trial <= PRESET;
      mask <= PRESET;
      code_a <= PRESET;
      swap <= 1'b0;
      bit_index <= '0;
      read_pointer <= '0;
      trim_sdo <= 1'b0;
    end else if (searching) begin
      phase <= phase + 1'b1;

      if (decide) begin
        if (phase == PHASE_BITS'(A_LAST)) begin
          code_a <= kept;
          trial <= PRESET;
          mask <= PRESET;
          swap <= 1'b1;
        end else if (store) begin
          trial <= mean;
        end else begin
          trial <= kept | (mask >> 1);
          mask <= mask >> 1;
        end
      end

      if (phase == PHASE_BITS'(LAST_PHASE)) begin
        phase <= '0;
        swap <= 1'b0;
        trial <= PRESET;
        mask <= PRESET;
        if (segment == last_segment) begin
          searching <= 1'b0;
          if (full_sequence) begin
            reading <= 1'b1;
            trim_sdo <= 1'b1;
            segment <= SEGMENT_BITS'(1);
            bit_index <= BIT_BITS'(WIDTH - 1);
            read_pointer <= POINTER_BITS'(WIDTH - 1);
          end else begin
            segment <= '0;
          end
        end else begin
          segment <= segment + 1'b1;
        end
      end
    end else if (reading) begin
      if (segment > SEGMENT_BITS'(SEGMENTS)) begin
        reading <= 1'b0;
        trim_sdo <= 1'b0;
        segment <= '0;
      end else begin
        trim_sdo <= stored_codes[read_pointer];
        if (bit_index == '0) begin
          segment <= segment + 1'b1;
          bit_index <= BIT_BITS'(WIDTH - 1);
          read_pointer <= read_pointer + POINTER_BITS'(2 * WIDTH - 1);
        end else begin
          bit_index <= bit_index - 1'b1;
          read_pointer <= read_pointer - 1'b1;
        end
      end
    end else if (start) begin
      searching <= 1'b1;
      phase <= '0;
      trial <= PRESET;
      mask <= PRESET;
      swap <= 1'b0;
      if (code_msb == 4'd0) begin
        full_sequence <= 1'b1;
        segment <= SEGMENT_BITS'(1);
        last_segment <= SEGMENT_BITS'(SEGMENTS);
      end else begin
        full_sequence <= 1'b0;
        segment <= SEGMENT_BITS'(code_msb);
        last_segment <= SEGMENT_BITS'(code_msb);
      end
    end

  // Stored codes and correction outputs
  for (genvar s = 0; s < SEGMENTS; s++) begin : g_segment
    logic selected;

    assign selected = searching && segment == SEGMENT_BITS'(s + 1);

    always_ff @(posedge clk or negedge reset_n)
      if (!reset_n) stored_codes[s*WIDTH +: WIDTH] <= PRESET;
      else if (store && selected) stored_codes[s*WIDTH +: WIDTH] <= mean;

    // Normal mode takes trim_code on test_mode alone, never on stored state
    assign corr[s*WIDTH +: WIDTH] = !test_mode ? trim_code[s*WIDTH +: WIDTH]
                                  : selected ? trial : stored_codes[s*WIDTH +: WIDTH];
  end

  assign trim = searching;
  assign cmp_en = searching;
  assign seg = searching ? segment[3:0] : 4'd0;

endmodule
