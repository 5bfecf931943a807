// The readout's 100 MHz clk, and the strobe at which the model rings bring their stages up
// to date, 1 ps ahead of each clk edge. Included inside each testbench module that declares
// clk and strobe, so that both are driven by the module's own processes.

always #5 clk = ~clk;

always begin
  #4.999 strobe = 1'b1;
  #5 strobe = 1'b0;
  #0.001;
end
