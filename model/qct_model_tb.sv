`timescale 1ps/1fs

// sine or DC into the model; one bit a line (+1 or -1) at every rising edge
// after the settling cycles
module qct_model_tb;
  real amp = 0.5, fin = 87890.625, dc = 0.0, period = 25e-9, tstep = 6.25e-9, t0 = 12.5e-9;
  integer skip = 256, cycles = 4096, fd, n;
  string out = "bits.txt";
  logic clk = 1'b0;
  real din = 0.0;
  logic q;

  qct_model dut (.clk(clk), .din(din), .q(q));

  initial begin
    void'($value$plusargs("amp=%f", amp));
    void'($value$plusargs("fin=%f", fin));
    void'($value$plusargs("dc=%f", dc));
    void'($value$plusargs("skip=%d", skip));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("out=%s", out));
    void'($value$plusargs("t0=%f", t0));
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "cannot write %s", out);
  end

  // input held over each step of the model's integration
  always begin
    din = dc + amp * $sin(2.0 * 3.141592653589793 * fin * ($realtime * 1e-12 + 0.5 * tstep));
    #(tstep * 1e12);
  end

  // first rising edge at t0, the bit read 1 ps after each rising edge
  initial begin
    #1;
    #(t0 * 1e12 - 1);
    forever begin
      clk = ~clk;
      #(period * 0.5e12);
    end
  end

  initial begin
    for (n = 0; n < skip + cycles; n++) begin
      @(posedge clk);
      #1;
      if (n >= skip) $fdisplay(fd, "%0d", q ? 1 : -1);
    end
    $fclose(fd);
    $display("peak e1 = %.6e", dut.e1_peak);
    $display("peak e2 = %.6e", dut.e2_peak);
    $display("cycles = %0d", cycles);
    $finish;
  end
endmodule
