`timescale 1ns / 1fs

// Real-number ASDM. Between events the differential filter node x follows
// x' = (x_inf - x) / tau, with x_inf = a (vinp - vinn) + b (fbp - fbn) set by the input
// and the fed-back levels, whose high level carries the feedback rail's noise. The
// Schmitt flips when x crosses its trip point, drawn afresh with the comparator noise at
// each decision, and the PWM follows one loop delay later. The input is held over steps
// of at most input_step.
module hurla_asdm_model
  import hurla_model_pkg::*;
(
    input  logic   en,
    input  real    vinp,
    input  real    vinn,
    input  real    tau,              // s
    input  real    input_weight,     // a = Rfb / (Rin + Rs + Rfb)
    input  real    feedback_weight,  // b = (Rin + Rs) / (Rin + Rs + Rfb)
    input  real    trip_up,          // V, x at which pwmp is sent low
    input  real    trip_down,        // V, x at which pwmp is sent high
    input  real    delay_fall,       // s, up trip to pwmp falling
    input  real    delay_rise,       // s, down trip to pwmp rising
    input  real    fbp_high,
    input  real    fbp_low,
    input  real    fbn_high,
    input  real    fbn_low,
    input  real    noise_rms,        // V at the filter node, per decision
    input  real    reference_scale,  // the feedback rail against its mean, high levels only
    input  real    input_step,       // s
    input  integer seed,
    output logic   pwmp,
    output logic   pwmn
);

  localparam real NS = 1e-9;

  real    x, threshold, flip_at, deviate;
  logic   high_side;  // Schmitt state: pwmp is to be high
  logic   pending, seeded = 1'b0;
  integer state_seed;

  function real settled_level();
    real feedback;
    feedback = (pwmp ? reference_scale * fbp_high : fbp_low) - (pwmn ? reference_scale * fbn_high : fbn_low);
    return input_weight * (vinp - vinn) + feedback_weight * feedback;
  endfunction

  task next_decision();
    gaussian(state_seed, deviate);
    threshold = (high_side ? trip_up : trip_down) + noise_rms * deviate;
  endtask

  initial begin
    x = 0.0;
    high_side = 1'b1;
    pending = 1'b0;
    pwmp = 1'b0;
    pwmn = 1'b0;
  end

  // the seed is taken at the first start, once the bench has set it
  always begin
    wait (en === 1'b1);
    if (!seeded) begin
      state_seed = seed;
      seeded = 1'b1;
    end
    x = 0.0;
    high_side = 1'b1;
    pending = 1'b0;
    pwmp = 1'b1;
    pwmn = 1'b0;
    next_decision();

    while (en === 1'b1) begin : event_loop
      real target, horizon, crossing;
      target = settled_level();
      horizon = input_step;
      if (pending && flip_at - $realtime * NS < horizon) horizon = flip_at - $realtime * NS;
      if (horizon < 0.0) horizon = 0.0;

      // time to the trip point, where x is past it or heading beyond it
      crossing = -1.0;
      if (!pending) begin
        if (high_side ? x >= threshold : x <= threshold) crossing = 0.0;
        else if (high_side ? target > threshold : target < threshold)
          crossing = tau * $ln((x - target) / (threshold - target));
      end

      if (crossing >= 0.0 && crossing <= horizon) begin
        #(crossing / NS);
        x = target + (x - target) * $exp(-crossing / tau);
        flip_at = $realtime * NS + (high_side ? delay_fall : delay_rise);
        pending = 1'b1;
        high_side = ~high_side;
        next_decision();
      end else begin
        #(horizon / NS);
        x = target + (x - target) * $exp(-horizon / tau);
        if (pending && $realtime * NS >= flip_at - 1e-15) begin
          pending = 1'b0;
          pwmp = high_side;
          pwmn = ~high_side;
        end
      end
    end

    pwmp = 1'b0;
    pwmn = 1'b0;
  end

endmodule
