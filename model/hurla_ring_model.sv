`timescale 1ns / 1fs

// Real-number VCO: input network and 15-stage ring. The control state s follows its
// PWM with separate rising and falling time constants, the ring frequency is
// f1 + (f2 - f1) s, and the phase is the exact integral of that frequency, with white
// frequency noise added as a seeded phase walk. ph shows the phase in the readout's 30
// steps a cycle. To keep the event count low, stage 0 switches at its own instants and
// the other stages are brought up to date at each rising edge of strobe, which the
// bench raises just before the readout samples.
module hurla_ring_model
  import hurla_model_pkg::*;
(
    input  logic        en,
    input  logic        pwm,
    input  logic [1:0]  ftest,
    input  logic        strobe,
    input  real         f1,               // Hz
    input  real         f2,               // Hz
    input  real         tau_rise,         // s
    input  real         tau_fall,         // s
    input  real         frequency_noise,  // one-sided white FM, Hz^2/Hz
    input  integer      seed,
    output logic [14:0] ph,
    output real         cycles
);

  localparam int STEPS = 30;
  localparam int HALF = 15;
  localparam logic [14:0] REST = 15'h2aaa;
  localparam real NS = 1e-9;

  real    s, s_target, tau, last_time, phase;
  integer steps_done, state_seed;
  logic   running, seeded = 1'b0;
  event   retargeted;

  logic [14:0] patterns[STEPS];

  // Step k of a cycle: the wavefront has flipped stages 0 to k-1 in the first half cycle
  // and puts them back to rest in the second
  function logic [14:0] pattern(input integer step);
    logic [14:0] flipped;
    if (step <= HALF) flipped = 15'((32'd1 << step) - 1);
    else flipped = 15'h7fff & ~15'((32'd1 << (step - HALF)) - 1);
    return REST ^ flipped;
  endfunction

  // Bring phase, control state and stages up to now. Icarus pays more for a function
  // call than for the arithmetic, so the integral is written out here and in the wait.
  task update();
    real now, dt, decay, gained, deviate;
    integer reached;
    now = $realtime * NS;
    dt = now - last_time;
    if (dt > 0.0) begin
      decay = $exp(-dt / tau);
      if (running) begin
        gained = f1 * dt + (f2 - f1) * (s_target * dt + (s - s_target) * tau * (1.0 - decay));
        if (frequency_noise > 0.0) begin
          gaussian(state_seed, deviate);
          gained += $sqrt(frequency_noise / 2.0 * dt) * deviate;
        end
        if (gained > 0.0) phase += gained;
      end
      s = s_target + (s - s_target) * decay;
      last_time = now;
    end
    reached = integer'($floor(phase * STEPS + 1e-3));
    if (reached > steps_done) steps_done = reached;
    ph = patterns[steps_done % STEPS];
    cycles = phase;
  endtask

  task retarget();
    if (ftest[1]) s_target = 1.0;
    else if (ftest[0]) s_target = 0.0;
    else s_target = pwm === 1'b1 ? 1.0 : 0.0;
    tau = s_target > s ? tau_rise : tau_fall;
  endtask

  initial begin
    for (int k = 0; k < STEPS; k++) patterns[k] = pattern(k);
    s = 0.0;
    s_target = 0.0;
    tau = 1e-9;
    phase = 0.0;
    steps_done = 0;
    last_time = 0.0;
    running = 1'b0;
    cycles = 0.0;
    ph = REST;
  end

  always @(pwm or ftest or negedge en) begin
    update();
    retarget();
    ->retargeted;
  end

  always @(posedge strobe) update();

  // Stage 0 edges
  // A PWM edge changes the course of the phase, and en falling moves the end of the wait
  // to the rest, so either cuts the wait short and it is worked out again.
  real needed, wait_time, decay, span;
  integer edge_step, rest_step;

  // the seed is taken at the first start, once the bench has set it
  always begin
    wait (en === 1'b1);
    if (!seeded) begin
      state_seed = seed;
      seeded = 1'b1;
    end
    update();
    retarget();
    running = 1'b1;
    while (running) begin
      // time to the next stage 0 edge (steps 1 and 16 of a cycle), or with en low to the
      // rest at the cycle's end if that comes first, by Newton's method on the exact integral
      edge_step = steps_done + HALF - (steps_done + HALF - 1) % HALF;
      rest_step = (steps_done / STEPS + 1) * STEPS;
      if (en !== 1'b1 && rest_step < edge_step) edge_step = rest_step;
      needed = edge_step / real'(STEPS) - phase;
      span = f2 - f1;
      wait_time = needed / (f1 + span * s);
      repeat (3) begin
        decay = $exp(-wait_time / tau);
        wait_time -= (f1 * wait_time + span * (s_target * wait_time + (s - s_target) * tau * (1.0 - decay))
                      - needed) / (f1 + span * (s_target + (s - s_target) * decay));
      end
      if (wait_time < 0.0) wait_time = 0.0;

      fork
        #(wait_time / NS);
        @(retargeted);
      join_any
      disable fork;
      update();

      // en low stops the ring at rest, the wavefront runs on to the end of its cycle
      if (en !== 1'b1 && steps_done % STEPS == 0 && phase * STEPS + 1e-3 >= steps_done) begin
        running = 1'b0;
        phase = steps_done / real'(STEPS);
        cycles = phase;
      end
    end
  end

endmodule
