`timescale 1ps / 1ps

// Readout of the two rings. Each ring clocks a pair of Johnson counters from
// its stage 0 buffer, and at every clk edge we sample the 15 phases and both
// counters, rebuild the ring phase modulo 480 (16 cycles of 30 steps), and
// output the first difference of ring P minus that of ring N.

module hurla_readout #(
    parameter int COUNTER_DELAY = 0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [14:0] php,
    input  logic [14:0] phn,
    output logic [7:0]  dout,
    output logic        valid,
    output logic        testp,
    output logic        testn
);

  logic       en_meta, en_sync, rested;
  logic [1:0] armed;
  logic       counter_clear_n;
  logic       sample_en, decode_en, phase_en, previous_en;
  logic [8:0] phase_p, phase_n, previous_p, previous_n;
  logic [8:0] step_p, step_n;
  logic       step_valid;
  logic [9:0] difference;

  // Enable synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {en_sync, en_meta} <= 2'b00;
    else {en_sync, en_meta} <= {en_meta, en};

  // The two counters of a ring agree only once they have been cleared with the
  // ring at rest. A reset released while the rings run lets them leave their
  // clear half a cycle apart, so valid waits until en has been low for two clk
  // edges after reset. The synchroniser holds its reset value for those two
  // edges, so it is read only once armed has counted them.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      armed  <= 2'b00;
      rested <= 1'b0;
    end else begin
      if (!armed[1]) armed <= armed + 2'd1;
      if (armed[1] && !en_sync) rested <= 1'b1;
    end

  // The counters are cleared only once en has been low for two clk edges, so
  // the ring has come to rest with stage 0 low first, and samples taken while
  // it coasts down still see counters that agree with the phases. The clear
  // is released by en itself because the ring starts at once.
  assign counter_clear_n = rst_n & (en | en_sync);

  hurla_readout_ring #(.COUNTER_DELAY(COUNTER_DELAY)) ring_p (
      .clk            (clk),
      .rst_n          (rst_n),
      .counter_clear_n(counter_clear_n),
      .phases         (php),
      .phase          (phase_p),
      .divided        (testp)
  );

  hurla_readout_ring #(.COUNTER_DELAY(COUNTER_DELAY)) ring_n (
      .clk            (clk),
      .rst_n          (rst_n),
      .counter_clear_n(counter_clear_n),
      .phases         (phn),
      .phase          (phase_n),
      .divided        (testn)
  );

  // Sample tags
  // en is sampled on the same edge as the phases, so a tag marks a sample
  // taken while the ring ran and its counters were live.
  // A tag follows its sample through the decoder's two stages.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {previous_en, phase_en, decode_en, sample_en} <= 4'b0000;
    else {previous_en, phase_en, decode_en, sample_en} <= {phase_en, decode_en, sample_en, en};

  // First difference
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous_p <= '0;
      previous_n <= '0;
    end else begin
      previous_p <= phase_p;
      previous_n <= phase_n;
    end

  // Rings only advance, so each step is wrapped into 0 to 479. The steps are
  // registered before they are subtracted, so that no ripple through both
  // adders has to fit in one clk period at the slow corner.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step_p     <= '0;
      step_n     <= '0;
      step_valid <= 1'b0;
    end else begin
      step_p     <= wrap_step(phase_p, previous_p);
      step_n     <= wrap_step(phase_n, previous_n);
      step_valid <= phase_en & previous_en & rested;
    end

  assign difference = {1'b0, step_p} - {1'b0, step_n};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dout  <= '0;
      valid <= 1'b0;
    end else begin
      dout  <= saturate(difference);
      valid <= step_valid;
    end

  function automatic logic [8:0] wrap_step(input logic [8:0] later, input logic [8:0] earlier);
    logic [9:0] raw;
    raw = {1'b0, later} - {1'b0, earlier};
    wrap_step = raw[9] ? 9'(raw + 10'd480) : raw[8:0];
  endfunction

  function automatic logic [7:0] saturate(input logic [9:0] value);
    if (!value[9] && value[8:7] != 2'b00) saturate = 8'h7f;
    else if (value[9] && value[8:7] != 2'b11) saturate = 8'h80;
    else saturate = value[7:0];
  endfunction

endmodule


// One ring: its two cycle counters in the ring's own clock domain, the
// sampling flops and the phase decoder in the clk domain.
module hurla_readout_ring #(
    parameter int COUNTER_DELAY = 0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        counter_clear_n,
    input  logic [14:0] phases,
    output logic [8:0]  phase,
    output logic        divided
);

  logic [7:0]  rise_count, fall_count, rise_seen, fall_seen;
  logic [14:0] sampled_phases, flipped;
  logic [7:0]  sampled_rise, sampled_fall;
  logic [3:0]  cycles;
  logic [8:0]  coarse, total;
  logic [2:0]  early_flipped, late_flipped;
  logic [3:0]  stages_flipped;
  logic        first_half;
  logic [4:0]  step, step_seen;
  logic        stage0_seen;
  logic [3:0]  cycles_seen;
  logic [5:0]  offset;
  logic [9:0]  sum;

  // Cycle counters
  // Johnson counters, so a sample caught mid-count is off by one count and
  // never by a random code.
  always_ff @(posedge phases[0] or negedge counter_clear_n)
    if (!counter_clear_n) rise_count <= '0;
    else rise_count <= {rise_count[6:0], ~rise_count[7]};

  always_ff @(negedge phases[0] or negedge counter_clear_n)
    if (!counter_clear_n) fall_count <= '0;
    else fall_count <= {fall_count[6:0], ~fall_count[7]};

  assign divided = rise_count[7];

  // Counter outputs at the sampling flops
  // A testbench can give the counters a clock-to-output (COUNTER_DELAY, in
  // ps) to try the half-period limit of the coarse count below. Synthesis
  // ignores it.
`ifdef SYNTHESIS
  assign rise_seen = rise_count;
  assign fall_seen = fall_count;
`else
  assign #(COUNTER_DELAY) rise_seen = rise_count;
  assign #(COUNTER_DELAY) fall_seen = fall_count;
`endif

  // Sampling flops
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sampled_phases <= 15'h2aaa;
      sampled_rise   <= '0;
      sampled_fall   <= '0;
    end else begin
      sampled_phases <= phases;
      sampled_rise   <= rise_seen;
      sampled_fall   <= fall_seen;
    end

  // Fine phase
  // At rest the odd stages are high, and stage 0 flips first. In the first
  // half cycle (steps 1 to 15) the flipped stages run from stage 0 up, in the
  // second (16 to 30, 30 being step 0) the stages at rest again run from
  // stage 0 up. Stages 1 to 14 reach their sampling flops in line, but stage 0
  // also clocks the ring's counters, so it may be sampled out of line with
  // them. The half is therefore read from stages 1 to 14 alone: in the first
  // half more of stages 1 to 7 are flipped than of stages 8 to 14, in the
  // second fewer. Only when both groups agree (none or all flipped, steps 0,
  // 1, 15 and 16) does stage 0 decide, and a stage 0 seen out of line moves
  // the result there by one step. Counting the flipped stages, not their
  // positions, keeps a bubble near the wavefront to a step.
  assign flipped = sampled_phases ^ 15'h2aaa;
  assign early_flipped = count_ones(flipped[7:1]);
  assign late_flipped = count_ones(flipped[14:8]);
  assign stages_flipped = {1'b0, early_flipped} + {1'b0, late_flipped};
  assign first_half = early_flipped > late_flipped || (early_flipped == late_flipped && flipped[0]);
  assign step = first_half ? {1'b0, stages_flipped} + 5'd1 : 5'd30 - {1'b0, stages_flipped};

  // Coarse count
  // The counter clocked by the last edge of stage 0 can be caught mid-change,
  // so we read the other one. Its last edge lies half a period to a period
  // back, which leaves the counter's clock-to-output delay and the sampling
  // flops' setup inside half a period (1.25 ns at 400 MHz), and its next edge
  // cannot reach the sampling flops before clock-to-output has passed.
  // Stage 0 reaches its sampling flop through the same clock tree as the
  // counters, so the choice follows the sampled stage 0.
  // Stage 0 high: the rise is fresh, the fall counter holds the cycles done.
  // Stage 0 low: the fall is fresh, the rise counter holds the cycles begun.
  assign cycles = sampled_phases[0] ? johnson_count(sampled_fall) : johnson_count(sampled_rise);

  // The step, stage 0 and the cycle count are registered before they are
  // added, so that the stage count and the adders need not fit in one clk
  // period together at the slow corner.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step_seen   <= 5'd30;
      stage0_seen <= 1'b0;
      cycles_seen <= '0;
    end else begin
      step_seen   <= step;
      stage0_seen <= sampled_phases[0];
      cycles_seen <= cycles;
    end

  assign coarse = {cycles_seen, 5'b00000} - {4'b0000, cycles_seen, 1'b0};

  // Ring phase, modulo 480
  // Stage 0 high adds the step to the cycles done, stage 0 low adds it less
  // 30 to the cycles begun. A step that stage 0 has not yet seen, up to 7
  // steps either side of its edges, belongs to the neighbouring cycle: after
  // the fall of stage 0 while it still reads high (steps 23 to 30, 30 less),
  // before its rise while it still reads low (steps 1 to 7, 30 more). Stage 0
  // may therefore be sampled up to about 7 ring steps out of line with the
  // other stages, and a negative phase wraps to 480 less.
  assign offset = stage0_seen ? (step_seen >= 5'd23 ? 6'(step_seen) - 6'd30 : 6'(step_seen))
                              : (step_seen <= 5'd7 ? 6'(step_seen) : 6'(step_seen) - 6'd30);
  assign sum = {1'b0, coarse} + {{4{offset[5]}}, offset};
  assign total = sum[9] ? 9'(sum + 10'd480) : sum[8:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) phase <= '0;
    else phase <= total;

  function automatic logic [2:0] count_ones(input logic [6:0] bits);
    count_ones = '0;
    for (int i = 0; i < 7; i++) count_ones += {2'b00, bits[i]};
  endfunction

  // Johnson state to count: 0 to 7 fill ones from bit 0, 8 to 15 empty them.
  function automatic logic [3:0] johnson_count(input logic [7:0] state);
    logic [3:0] filled;
    filled = '0;
    for (int i = 0; i < 8; i++) filled += {3'b000, state[i]};
    johnson_count = state[7] ? 4'(5'd16 - {1'b0, filled}) : filled;
  endfunction

endmodule
