`timescale 1ns / 1fs

// Converter model bench: ASDM and ring models with the readout RTL, every parameter
// from a plusarg. Writes dout for each valid sample and each ring's mean frequency over
// the whole ASDM periods of the record. With +pwm=FILE the rings run on PWM edges taken
// from a transistor run in place of the ASDM model.
module hurla_model_tb;
  import hurla_model_pkg::*;

  real vdd, level, amplitude, tone, input_step;
  real tau, input_weight, feedback_weight, trip_up, trip_down, delay_fall, delay_rise;
  real fbp_high, fbp_low, fbn_high, fbn_low, comparator_noise, reference_noise, reference_corner;
  real f1_p, f2_p, rise_p, fall_p, noise_p, f1_n, f2_n, rise_n, fall_n, noise_n;
  integer seed, settle, samples, out;
  string dout_path;

  logic clk = 1'b0, strobe = 1'b0, rst_n = 1'b1, en = 1'b0;
  real vinp, vinn;
  logic pwmp, pwmn, model_pwmp, model_pwmn, replayed_pwmp = 1'b0, replayed_pwmn = 1'b0;
  logic replay = 1'b0;
  string pwm_path;
  logic [14:0] php, phn;
  real cycles_p, cycles_n;
  logic [7:0] dout;
  logic valid, testp, testn;
  real reference_scale = 1.0, reference_deviate, reference_state = 0.0, reference_pole;
  integer reference_seed;
  logic reference_seeded = 1'b0;

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "missing plusarg %s", name);
    return value;
  endfunction

  initial begin
    vdd = required("vdd");
    level = required("level");
    amplitude = required("amplitude");
    tone = required("tone");
    input_step = required("input_step");
    tau = required("tau");
    input_weight = required("input_weight");
    feedback_weight = required("feedback_weight");
    trip_up = required("trip_up");
    trip_down = required("trip_down");
    delay_fall = required("delay_fall");
    delay_rise = required("delay_rise");
    fbp_high = required("fbp_high");
    fbp_low = required("fbp_low");
    fbn_high = required("fbn_high");
    fbn_low = required("fbn_low");
    comparator_noise = required("comparator_noise");
    reference_noise = required("reference_noise");
    reference_corner = required("reference_corner");
    f1_p = required("f1_p");
    f2_p = required("f2_p");
    rise_p = required("rise_p");
    fall_p = required("fall_p");
    noise_p = required("noise_p");
    f1_n = required("f1_n");
    f2_n = required("f2_n");
    rise_n = required("rise_n");
    fall_n = required("fall_n");
    noise_n = required("noise_n");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "missing plusarg seed");
    if (!$value$plusargs("settle=%d", settle)) $fatal(1, "missing plusarg settle");
    if (!$value$plusargs("samples=%d", samples)) $fatal(1, "missing plusarg samples");
    if (!$value$plusargs("dout=%s", dout_path)) $fatal(1, "missing plusarg dout");
  end

  // Converter
  hurla_asdm_model asdm (
      .en(en && !replay), .vinp(vinp), .vinn(vinn), .tau(tau), .input_weight(input_weight),
      .feedback_weight(feedback_weight), .trip_up(trip_up), .trip_down(trip_down),
      .delay_fall(delay_fall), .delay_rise(delay_rise), .fbp_high(fbp_high),
      .fbp_low(fbp_low), .fbn_high(fbn_high), .fbn_low(fbn_low),
      .noise_rms(comparator_noise), .reference_scale(reference_scale), .input_step(input_step), .seed(seed),
      .pwmp(model_pwmp), .pwmn(model_pwmn));

  assign pwmp = replay ? replayed_pwmp : model_pwmp;
  assign pwmn = replay ? replayed_pwmn : model_pwmn;

  // Replayed PWM
  // Each line is an edge: its time in ns, 0 for pwmp or 1 for pwmn, and the new level.
  logic replay_spent = 1'b0;

  initial begin : replay_edges
    integer file, side, level;
    real at;
    if ($value$plusargs("pwm=%s", pwm_path)) begin
      replay = 1'b1;
      file = $fopen(pwm_path, "r");
      if (file == 0) $fatal(1, "cannot read %s", pwm_path);
      while ($fscanf(file, "%f %d %d\n", at, side, level) == 3) begin
        if (at < $realtime) $fatal(1, "PWM edge at %f ns is out of order", at);
        #(at - $realtime);
        if (side == 0) replayed_pwmp = level[0];
        else replayed_pwmn = level[0];
      end
      $fclose(file);
      replay_spent = 1'b1;
    end
  end

  // ring P runs on pwmn and ring N on pwmp
  hurla_ring_model ring_p (
      .en(en), .pwm(pwmn), .ftest(2'b00), .strobe(strobe), .f1(f1_p), .f2(f2_p), .tau_rise(rise_p),
      .tau_fall(fall_p), .frequency_noise(noise_p), .seed(seed + 1), .ph(php), .cycles(cycles_p));

  hurla_ring_model ring_n (
      .en(en), .pwm(pwmp), .ftest(2'b00), .strobe(strobe), .f1(f1_n), .f2(f2_n), .tau_rise(rise_n),
      .tau_fall(fall_n), .frequency_noise(noise_n), .seed(seed + 2), .ph(phn), .cycles(cycles_n));

  // Stage 0 of each ring as the readout sees it, late by stage0_delay_p and stage0_delay_n
  // (s, optional plusargs, 0 by default) at its counters and its sampling flop alike, while
  // the other stages reach their flops in line
  real stage0_delay_p = 0.0, stage0_delay_n = 0.0;
  logic php_0_seen = 1'b0, phn_0_seen = 1'b0;

  initial begin
    if (!$value$plusargs("stage0_delay_p=%f", stage0_delay_p)) stage0_delay_p = 0.0;
    if (!$value$plusargs("stage0_delay_n=%f", stage0_delay_n)) stage0_delay_n = 0.0;
  end

  always @(php[0]) php_0_seen <= #(stage0_delay_p * 1e9) php[0];
  always @(phn[0]) phn_0_seen <= #(stage0_delay_n * 1e9) phn[0];

  hurla_readout readout (
      .clk(clk), .rst_n(rst_n), .en(en), .php({php[14:1], php_0_seen}), .phn({phn[14:1], phn_0_seen}),
      .dout(dout), .valid(valid), .testp(testp), .testn(testn));

  // Input and the feedback rail's noise, held over input_step
  // A white sequence held for input_step has the one-sided density 2 sigma^2 input_step at
  // low frequencies, so sigma comes from the rail's density in the band; a one-pole filter
  // with unit gain at DC then ends it at the rail's corner.
  always begin
    vinp = vdd / 2 + (level + amplitude * $sin(6.283185307179586 * tone * $realtime * 1e-9)) / 2;
    vinn = vdd - vinp;
    if (reference_noise > 0.0 && en) begin
      if (!reference_seeded) begin
        reference_seed = seed + 3;
        reference_pole = $exp(-6.283185307179586 * reference_corner * input_step);
        reference_seeded = 1'b1;
      end
      gaussian(reference_seed, reference_deviate);
      reference_state = reference_pole * reference_state
                        + (1.0 - reference_pole) * $sqrt(reference_noise / (2.0 * input_step)) * reference_deviate;
      reference_scale = 1.0 + reference_state;
    end
    #(input_step * 1e9);
  end

  // the rings show their stages 1 ps ahead of each clk edge
  `include "hurla_sample_clock.svh"

  // Ring means over whole ASDM periods of the record
  real first_edge = -1.0, last_edge = -1.0;
  real first_p, first_n, last_p, last_n;
  logic recording = 1'b0;
  integer periods = -1;

  always @(posedge pwmp)
    if (recording) begin
      if (first_edge < 0.0) begin
        first_edge = $realtime;
        first_p = cycles_p;
        first_n = cycles_n;
      end
      periods++;
      last_edge = $realtime;
      last_p = cycles_p;
      last_n = cycles_n;
    end

  // Sequence
  integer written = 0, seen = 0;

  initial begin
    #1;
    out = $fopen(dout_path, "w");
    if (out == 0) $fatal(1, "cannot write %s", dout_path);
    rst_n = 1'b0;
    #24 rst_n = 1'b1;
    #10 en = 1'b1;

    while (written < samples) begin
      @(posedge clk);
      #1;
      if (valid) begin
        seen++;
        if (seen > settle) begin
          recording = 1'b1;
          $fwrite(out, "%0d\n", $signed(dout));
          written++;
        end
      end
    end
    $fclose(out);

    if (replay_spent) $fatal(1, "the record runs past the last replayed PWM edge");
    if (last_edge <= first_edge) $fatal(1, "no whole ASDM period in the record");
    $display("ring_p_hz %.9e", (last_p - first_p) / ((last_edge - first_edge) * 1e-9));
    $display("ring_n_hz %.9e", (last_n - first_n) / ((last_edge - first_edge) * 1e-9));
    $display("asdm_hz %.9e", periods / ((last_edge - first_edge) * 1e-9));
    $finish;
  end

endmodule
