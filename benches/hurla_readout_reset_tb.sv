`timescale 1ns / 1fs

// Reset test of the readout: no unknown output from the first reset onwards

// One readout with its model rings, reset from power-up with the rings stopped
// or running, and with or without clk during that first reset.
module hurla_readout_reset_harness #(
    parameter bit RINGS_AT_START = 1'b0,
    parameter bit CLOCK_IN_RESET = 1'b1
) (
    input logic clk,
    input logic strobe
);

  logic rst_n = 1'b1, en = RINGS_AT_START, clock_on = CLOCK_IN_RESET, checking = 1'b0;
  logic gated_clk;
  logic [14:0] php, phn;
  real cycles_p, cycles_n;
  logic [7:0] dout;
  logic valid, testp, testn;
  integer samples = 0, unknowns = 0;

  // clock_on changes only while clk is low, so the gated clock has no runt pulse
  assign gated_clk = clk & clock_on;

  hurla_ring_model ring_p (
      .en(en), .pwm(1'b1), .ftest(2'b00), .strobe(strobe), .f1(198.4e6), .f2(398.4e6),
      .tau_rise(1.55e-9), .tau_fall(2.35e-9), .frequency_noise(0.0), .seed(21), .ph(php),
      .cycles(cycles_p));

  hurla_ring_model ring_n (
      .en(en), .pwm(1'b0), .ftest(2'b00), .strobe(strobe), .f1(203.0e6), .f2(395.6e6),
      .tau_rise(1.55e-9), .tau_fall(2.35e-9), .frequency_noise(0.0), .seed(22), .ph(phn),
      .cycles(cycles_n));

  hurla_readout readout (
      .clk(gated_clk), .rst_n(rst_n), .en(en), .php(php), .phn(phn), .dout(dout), .valid(valid),
      .testp(testp), .testn(testn));

  // Output samples
  // Every output is sampled at both clk edges and whenever it changes. The
  // test is a reduction XOR because Icarus 13 reads $isunknown of a
  // concatenation as true inside an if.
  task automatic sample();
    if (checking) begin
      samples++;
      if ((^{dout, valid, testp, testn}) === 1'bx) begin
        unknowns++;
        if (unknowns <= 5)
          $display("%m: %0.3f ns dout %b valid %b testp %b testn %b", $realtime, dout, valid,
                   testp, testn);
      end
    end
  endtask

  always @(clk) sample();
  always @(dout or valid or testp or testn) #0 sample();

  // Reset sequences
  // The first reset comes from the power-up state, in which every flop is
  // unknown. Checking starts 1 ps after it is asserted.
  task automatic reset(input real length, input real release_offset);
    rst_n = 1'b0;
    #(length);
    @(posedge clk);
    #(release_offset) rst_n = 1'b1;
  endtask

  initial begin
    #3.17 rst_n = 1'b0;
    #0.001 checking = 1'b1;
    sample();
    #40;
    @(negedge clk);
    clock_on = 1'b1;
    #3.3 rst_n = 1'b1;

    // rings started after reset, then reset while they run
    #50 en = 1'b1;
    #300 reset(40, 2.71);
    #300;

    // reset while stopped, then started
    en = 1'b0;
    #100 reset(40, 6.93);
    #50 en = 1'b1;
    #300;

    // en falls during reset, rings stopped at its release, then restarted
    reset(3, 0.37);
    #2 rst_n = 1'b0;
    #4 en = 1'b0;
    #50 rst_n = 1'b1;
    #40 en = 1'b1;
    #300 en = 1'b0;
    #100;
    checking = 1'b0;
  end

endmodule


module hurla_readout_reset_tb;

  logic clk = 1'b0, strobe = 1'b0;

  // the rings show their stages 1 ps ahead of each clk edge
  `include "hurla_sample_clock.svh"

  hurla_readout_reset_harness #(.RINGS_AT_START(1'b0), .CLOCK_IN_RESET(1'b1)) stopped
      (.clk(clk), .strobe(strobe));
  hurla_readout_reset_harness #(.RINGS_AT_START(1'b1), .CLOCK_IN_RESET(1'b1)) running
      (.clk(clk), .strobe(strobe));
  hurla_readout_reset_harness #(.RINGS_AT_START(1'b0), .CLOCK_IN_RESET(1'b0)) stopped_no_clock
      (.clk(clk), .strobe(strobe));
  hurla_readout_reset_harness #(.RINGS_AT_START(1'b1), .CLOCK_IN_RESET(1'b0)) running_no_clock
      (.clk(clk), .strobe(strobe));

  initial begin
    #2000;
    $display("samples_checked %0d", stopped.samples + running.samples + stopped_no_clock.samples
             + running_no_clock.samples);
    $display("unknown_samples %0d", stopped.unknowns + running.unknowns
             + stopped_no_clock.unknowns + running_no_clock.unknowns);
    $finish;
  end

endmodule
