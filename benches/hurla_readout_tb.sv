`timescale 1ns / 1fs

// Self-checking testbench of the readout around the ring models

// One readout with its two model rings. The models' own phases, quantised to
// the readout's 30 steps a cycle at each clk edge, give the dout and valid
// that the readout must show five edges later, sample by sample.
module hurla_readout_harness #(
    parameter int COUNTER_DELAY = 0,  // counter clock-to-output, ps
    parameter int STAGE0_DELAY = 0,   // stage 0 of both rings late at the readout, ps
    parameter int TOLERANCE = 0       // counts by which a valid dout may miss the reference
) (
    input logic clk,
    input logic strobe
);

  localparam real SAMPLE_PERIOD = 10e-9;
  localparam int STEPS = 30;

  logic rst_n = 1'b1, en = 1'b0, pwm_p = 1'b0, pwm_n = 1'b0;
  logic [1:0] ftest = 2'b00;
  real f1_p = 200e6, f2_p = 400e6, f1_n = 200e6, f2_n = 400e6;
  logic [14:0] php, phn;
  real cycles_p, cycles_n;
  logic [7:0] dout;
  logic valid, testp, testn;

  hurla_ring_model ring_p (
      .en(en), .pwm(pwm_p), .ftest(ftest), .strobe(strobe), .f1(f1_p), .f2(f2_p),
      .tau_rise(1.55e-9), .tau_fall(2.35e-9), .frequency_noise(0.0), .seed(11), .ph(php),
      .cycles(cycles_p));

  hurla_ring_model ring_n (
      .en(en), .pwm(pwm_n), .ftest(ftest), .strobe(strobe), .f1(f1_n), .f2(f2_n),
      .tau_rise(1.55e-9), .tau_fall(2.35e-9), .frequency_noise(0.0), .seed(12), .ph(phn),
      .cycles(cycles_n));

  // Stage 0 as the readout sees it: late by STAGE0_DELAY at the counters' clocks and its
  // sampling flop alike, as a route through the ring clock's tree makes it, while the
  // other stages reach their flops in line
  logic php_0_seen, phn_0_seen;
  assign #(STAGE0_DELAY * 1e-3) php_0_seen = php[0];
  assign #(STAGE0_DELAY * 1e-3) phn_0_seen = phn[0];

  hurla_readout #(.COUNTER_DELAY(COUNTER_DELAY)) readout (
      .clk(clk), .rst_n(rst_n), .en(en), .php({php[14:1], php_0_seen}),
      .phn({phn[14:1], phn_0_seen}), .dout(dout), .valid(valid),
      .testp(testp), .testn(testn));

  // Reference phases at the last six clk edges
  // A sample is live when it was taken with en high and the readout out of
  // reset ever since.
  integer steps_p[6] = '{0, 0, 0, 0, 0, 0}, steps_n[6] = '{0, 0, 0, 0, 0, 0};
  logic live[6] = '{1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0};

  always @(posedge clk) begin
    for (int i = 5; i > 0; i--) begin
      steps_p[i] = steps_p[i-1];
      steps_n[i] = steps_n[i-1];
      live[i] = live[i-1];
    end
    steps_p[0] = $rtoi($floor(cycles_p * STEPS + 1e-3));
    steps_n[0] = $rtoi($floor(cycles_n * STEPS + 1e-3));
    live[0] = rst_n & en;
  end

  always @(negedge rst_n)
    for (int i = 0; i < 6; i++) live[i] = 1'b0;

  // Power-up reset
  initial begin
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;
  end

  // Sample checks, half a clk period after each edge
  // valid must be low wherever the reference has no live pair of samples, and
  // high wherever it has one unless valid_optional lets the readout hold it
  // low. Every sample that valid marks must be exact.
  integer checks = 0, failures = 0;
  integer wrong_samples, wrong_valid, recorded, accumulated, expected;
  logic recording = 1'b0, valid_optional = 1'b0, expected_valid;
  logic [STEPS-1:0] seen_p, seen_n;

  always @(negedge clk) begin
    expected_valid = live[4] & live[5];
    if (valid !== 1'b0 && valid !== 1'b1 || valid && !expected_valid
        || !valid && expected_valid && !valid_optional) begin
      wrong_valid++;
      if (wrong_valid <= 3)
        $display("%m: %0.3f ns valid %b, expected %b", $realtime, valid, expected_valid);
    end
    if (valid === 1'b1 && expected_valid) begin
      expected = (steps_p[4] - steps_p[5]) - (steps_n[4] - steps_n[5]);
      if (expected > 127) expected = 127;
      if (expected < -128) expected = -128;
      if ($signed(dout) - expected > TOLERANCE || expected - $signed(dout) > TOLERANCE
          || ^dout === 1'bx) begin
        wrong_samples++;
        if (wrong_samples <= 3)
          $display("%m: %0.3f ns dout %0d, expected %0d (steps P %0d to %0d, N %0d to %0d)",
                   $realtime, $signed(dout), expected, steps_p[5] % STEPS, steps_p[4] % STEPS,
                   steps_n[5] % STEPS, steps_n[4] % STEPS);
      end
      if (recording) begin
        accumulated += $signed(dout);
        recorded++;
        seen_p[steps_p[4] % STEPS] = 1'b1;
        seen_n[steps_n[4] % STEPS] = 1'b1;
      end
    end
  end

  // Test output periods over the recorded samples
  real first_p, last_p, first_n, last_n;
  integer periods_p, periods_n;

  always @(posedge testp)
    if (recording) begin
      if (periods_p < 0) first_p = $realtime;
      last_p = $realtime;
      periods_p++;
    end

  always @(posedge testn)
    if (recording) begin
      if (periods_n < 0) first_n = $realtime;
      last_n = $realtime;
      periods_n++;
    end

  task automatic check(input string name, input logic passed);
    checks++;
    if (!passed) begin
      failures++;
      $display("%m: FAILED %s", name);
    end
  endtask

  task automatic clear_counts();
    wrong_samples = 0;
    wrong_valid = 0;
    recorded = 0;
    accumulated = 0;
    seen_p = '0;
    seen_n = '0;
    periods_p = -1;
    periods_n = -1;
  endtask

  // Record a number of valid samples, giving up if valid does not come
  task automatic record(input integer samples);
    integer waited;
    recording = 1'b1;
    waited = 0;
    while (recorded < samples && waited < samples + 6) begin
      @(posedge clk);
      waited++;
    end
    recording = 1'b0;
  endtask

  // Stop the rings, then check valid through the readout's pipeline
  task automatic stop();
    en = 1'b0;
    repeat (8) @(posedge clk);
    @(negedge clk);
    #1;
  endtask

  function automatic real ring_frequency(input logic [1:0] mode, input logic high, input real f1,
                                         input real f2);
    if (mode[1]) return f2;
    if (mode[0]) return f1;
    return high ? f2 : f1;
  endfunction

  // Judge the recorded samples. The accumulated dout is the change of P minus
  // N phase between the first and the last sample, each quantised down to a
  // step, so it lies within 2 counts of 30 (fP - fN) N Ts.
  task automatic judge(input string name, input real fp, input real fn, input integer samples,
                       input logic expect_failure, input logic test_outputs);
    real wanted, period_p, period_n;
    wanted = STEPS * (fp - fn) * recorded * SAMPLE_PERIOD;
    $display("%m %s: %0d samples, %0d wrong, accumulated %0d against %0.2f, %0d wrong valid",
             name, recorded, wrong_samples, accumulated, wanted, wrong_valid);
    check({name, ": valid follows en"}, wrong_valid == 0);
    if (expect_failure) begin
      check({name, ": readout fails past the half-period limit"}, wrong_samples > 0);
      return;
    end
    check({name, ": every sample"}, wrong_samples == 0);
    if (valid_optional && recorded < samples) return;
    check({name, ": samples recorded"}, recorded == samples);
    check({name, ": every step of both rings sampled"}, &seen_p && &seen_n);
    check({name, ": accumulated dout"}, wanted - 2.0 < accumulated && accumulated < wanted + 2.0);
    if (test_outputs) begin
      period_p = periods_p > 1 ? (last_p - first_p) / periods_p : 0.0;
      period_n = periods_n > 1 ? (last_n - first_n) / periods_n : 0.0;
      $display("%m %s: testp %0.4f ns against %0.4f, testn %0.4f ns against %0.4f", name,
               period_p, 16e9 / fp, period_n, 16e9 / fn);
      check({name, ": testp period"}, $abs(period_p * fp / 16e9 - 1.0) < 1e-3);
      check({name, ": testn period"}, $abs(period_n * fn / 16e9 - 1.0) < 1e-3);
    end
  endtask

  // One setting from rest: en rises offset ns after a clk edge
  task automatic run(input logic [1:0] mode, input logic p_high, input logic n_high,
                     input real offset, input integer samples, input logic expect_failure,
                     input logic test_outputs);
    real fp, fn;
    string name;
    clear_counts();
    repeat (4) @(posedge clk);
    ftest = mode;
    pwm_p = p_high;
    pwm_n = n_high;
    #100;
    fp = ring_frequency(mode, p_high, f1_p, f2_p);
    fn = ring_frequency(mode, n_high, f1_n, f2_n);
    $sformat(name, "ftest %b pwm %b%b en at +%0.3f ns", mode, p_high, n_high, offset);
    @(posedge clk);
    #(offset) en = 1'b1;
    record(samples);
    stop();
    judge(name, fp, fn, samples, expect_failure, test_outputs);
  endtask

  // Both rings at f1 and at f2 in every ftest mode, and the two converter extremes
  task automatic run_modes();
    run(2'b00, 1'b1, 1'b1, 2.37, 100, 1'b0, 1'b1);
    run(2'b00, 1'b0, 1'b0, 6.11, 100, 1'b0, 1'b1);
    run(2'b00, 1'b1, 1'b0, 0.53, 100, 1'b0, 1'b1);
    run(2'b00, 1'b0, 1'b1, 8.79, 100, 1'b0, 1'b1);
    run(2'b01, 1'b1, 1'b1, 4.02, 100, 1'b0, 1'b1);
    run(2'b10, 1'b0, 1'b0, 3.31, 100, 1'b0, 1'b1);
  endtask

  // en raised at many offsets against clk, so the rings start at every phase
  // of the sampling clock
  task automatic run_enable_phases(input integer count);
    for (int k = 0; k < count; k++)
      run(2'b00, 1'b1, 1'b0, 0.011 + k * 10.0 / count, 64, 1'b0, 1'b0);
  endtask

  // rst_n released at many offsets while the rings run, so the counters leave
  // their clear at every ring phase. The readout may hold valid low after such
  // a reset, but what it marks valid must be right, and it must recover once
  // en has been low.
  task automatic run_reset_phases(input integer count);
    real offset;
    integer before_p, before_n, step_p, step_n;
    string name;
    ftest = 2'b00;
    pwm_p = 1'b1;
    pwm_n = 1'b0;
    #100;
    en = 1'b1;
    for (int k = 0; k < count; k++) begin
      offset = 0.011 + k * 10.0 / count;
      clear_counts();
      repeat (7 + k % 5) @(posedge clk);
      #(offset / 2) rst_n = 1'b0;
      repeat (3) @(posedge clk);
      #0.001;
      before_p = steps_p[0];
      before_n = steps_n[0];
      valid_optional = 1'b1;
      #(offset - 0.001) rst_n = 1'b1;

      // ring steps at the release, between those of the edges around it
      @(posedge clk);
      #0.001;
      step_p = (before_p + $rtoi((steps_p[0] - before_p) * offset / 10.0)) % STEPS;
      step_n = (before_n + $rtoi((steps_n[0] - before_n) * offset / 10.0)) % STEPS;
      $sformat(name, "rst_n released at +%0.3f ns, ring P at step %0d, N at step %0d", offset,
               step_p, step_n);
      record(64);
      judge(name, f2_p, f1_n, 64, 1'b0, 1'b0);
    end
    clear_counts();
    stop();
    valid_optional = 1'b0;
    check("valid after the last reset case", wrong_valid == 0);
    run(2'b00, 1'b1, 1'b0, 3.97, 64, 1'b0, 1'b0);
  endtask

endmodule


module hurla_readout_tb;

  logic clk = 1'b0, strobe = 1'b0;

  // the rings show their stages 1 ps ahead of each clk edge
  `include "hurla_sample_clock.svh"

  // Counter clock-to-output against the fast ring frequency that goes with it:
  // ff_hot, tt and ss_cold, and two points between. The RTL counters switch at
  // once, so the readout's COUNTER_DELAY delays their outputs here. Delaying
  // stage 0 in the testbench would not do, because the sampling flops see the
  // same net as the counters.
  hurla_readout_harness #(.COUNTER_DELAY(300)) ff_hot (.clk(clk), .strobe(strobe));
  hurla_readout_harness #(.COUNTER_DELAY(500)) between_ff_tt (.clk(clk), .strobe(strobe));
  hurla_readout_harness #(.COUNTER_DELAY(700)) tt (.clk(clk), .strobe(strobe));
  hurla_readout_harness #(.COUNTER_DELAY(950)) between_tt_ss (.clk(clk), .strobe(strobe));
  hurla_readout_harness #(.COUNTER_DELAY(1200)) ss_cold (.clk(clk), .strobe(strobe));

  // Start and reset phases at tt
  hurla_readout_harness #(.COUNTER_DELAY(700)) enable_phase (.clk(clk), .strobe(strobe));
  hurla_readout_harness #(.COUNTER_DELAY(700)) reset_phase (.clk(clk), .strobe(strobe));

  // 1 ns against half a period of 0.87 ns, which the readout must get wrong
  hurla_readout_harness #(.COUNTER_DELAY(1000)) past_limit (.clk(clk), .strobe(strobe));

  // Stage 0 out of line: late through the ring clock's tree by what the routed readout shows
  // at its slow and fast corners (0.34 and 0.12 ns at most), and by the datasheet's limit,
  // six ring steps at the fastest ring of each corner (300 and 625 MHz: 0.66 and 0.32 ns), with
  // the rings run near those frequencies.
  // A sample read a step off moves two differences by a count each, so dout may miss the
  // reference by 2 counts; the accumulated count must still hold within 2.
  hurla_readout_harness #(.COUNTER_DELAY(1200), .STAGE0_DELAY(340), .TOLERANCE(2)) skew_slow (
      .clk(clk), .strobe(strobe));
  hurla_readout_harness #(.COUNTER_DELAY(300), .STAGE0_DELAY(120), .TOLERANCE(2)) skew_fast (
      .clk(clk), .strobe(strobe));
  hurla_readout_harness #(.COUNTER_DELAY(1200), .STAGE0_DELAY(660), .TOLERANCE(2)) skew_slow_limit (
      .clk(clk), .strobe(strobe));
  hurla_readout_harness #(.COUNTER_DELAY(300), .STAGE0_DELAY(320), .TOLERANCE(2)) skew_fast_limit (
      .clk(clk), .strobe(strobe));

  // Ring frequencies
  // Ring N is set a little off ring P, so that dout is not zero when both rings
  // share a mode, and no frequency is a simple ratio of the 100 MHz clock, so
  // that the samples visit every step of each ring.
  task automatic rings(inout real f1_p, f2_p, f1_n, f2_n, input real p1, p2, n1, n2);
    f1_p = p1;
    f2_p = p2;
    f1_n = n1;
    f2_n = n2;
  endtask

  integer checks, failures;

  initial begin
    rings(ff_hot.f1_p, ff_hot.f2_p, ff_hot.f1_n, ff_hot.f2_n, 287.7e6, 574.4e6, 290.7e6, 569.0e6);
    rings(between_ff_tt.f1_p, between_ff_tt.f2_p, between_ff_tt.f1_n, between_ff_tt.f2_n,
          241.0e6, 481.0e6, 243.2e6, 478.0e6);
    rings(tt.f1_p, tt.f2_p, tt.f1_n, tt.f2_n, 198.4e6, 398.4e6, 203.0e6, 395.6e6);
    rings(between_tt_ss.f1_p, between_tt_ss.f2_p, between_tt_ss.f1_n, between_tt_ss.f2_n,
          164.8e6, 331.0e6, 167.2e6, 327.7e6);
    rings(ss_cold.f1_p, ss_cold.f2_p, ss_cold.f1_n, ss_cold.f2_n, 138.0e6, 275.7e6, 135.9e6,
          279.7e6);
    rings(enable_phase.f1_p, enable_phase.f2_p, enable_phase.f1_n, enable_phase.f2_n, 198.4e6,
          398.4e6, 203.0e6, 395.6e6);
    rings(reset_phase.f1_p, reset_phase.f2_p, reset_phase.f1_n, reset_phase.f2_n, 198.4e6,
          398.4e6, 203.0e6, 395.6e6);
    rings(past_limit.f1_p, past_limit.f2_p, past_limit.f1_n, past_limit.f2_n, 287.7e6, 574.4e6,
          290.7e6, 569.0e6);
    rings(skew_slow.f1_p, skew_slow.f2_p, skew_slow.f1_n, skew_slow.f2_n, 138.0e6, 275.7e6, 135.9e6,
          279.7e6);
    rings(skew_fast.f1_p, skew_fast.f2_p, skew_fast.f1_n, skew_fast.f2_n, 287.7e6, 574.4e6, 290.7e6,
          569.0e6);
    rings(skew_slow_limit.f1_p, skew_slow_limit.f2_p, skew_slow_limit.f1_n, skew_slow_limit.f2_n,
          144.3e6, 289.1e6, 142.3e6, 292.6e6);
    rings(skew_fast_limit.f1_p, skew_fast_limit.f2_p, skew_fast_limit.f1_n, skew_fast_limit.f2_n,
          311.2e6, 622.0e6, 309.5e6, 618.3e6);

    fork
      ff_hot.run_modes();
      between_ff_tt.run_modes();
      tt.run_modes();
      between_tt_ss.run_modes();
      ss_cold.run_modes();
      enable_phase.run_enable_phases(32);
      reset_phase.run_reset_phases(32);
      begin
        past_limit.run(2'b00, 1'b1, 1'b0, 1.17, 100, 1'b1, 1'b0);
        past_limit.run(2'b00, 1'b0, 1'b1, 7.73, 100, 1'b1, 1'b0);
      end
      skew_slow.run_modes();
      skew_fast.run_modes();
      skew_slow_limit.run_modes();
      skew_fast_limit.run_modes();
    join

    checks = ff_hot.checks + between_ff_tt.checks + tt.checks + between_tt_ss.checks
           + ss_cold.checks + enable_phase.checks + reset_phase.checks + past_limit.checks;
    failures = ff_hot.failures + between_ff_tt.failures + tt.failures + between_tt_ss.failures
             + ss_cold.failures + enable_phase.failures + reset_phase.failures
             + past_limit.failures;
    $display("checks_run %0d", checks);
    $display("checks_failed %0d", failures);
    $display("skew_checks_run %0d", skew_slow.checks + skew_fast.checks + skew_slow_limit.checks
             + skew_fast_limit.checks);
    $display("skew_checks_failed %0d", skew_slow.failures + skew_fast.failures
             + skew_slow_limit.failures + skew_fast_limit.failures);
    $finish;
  end

  initial begin
    #100000;
    $fatal(1, "readout testbench did not finish");
  end

endmodule
