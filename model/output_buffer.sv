`timescale 1ns / 1fs

// CLK_OUT rising edges (tank crossing plus the buffer's ripple delay), written one a line in seconds
module output_buffer (
    input logic crossing1,
    input real  ripple_v,
    input real  ripple_hz
);
  import model_parameters::*;

  string file_name;
  int    fd;
  real   in_phase;
  real   quadrature;

  initial begin
    fd = 0;
    if ($value$plusargs("clk_out=%s", file_name)) begin
      fd = $fopen(file_name, "w");
      if (fd == 0) $fatal(1, "model: cannot write %s", file_name);
    end
  end

  always @(ripple_v or ripple_hz) begin
    in_phase   = sensitivity("outbuf", "", ripple_v, ripple_hz);
    quadrature = sensitivity("outbuf", "_q", ripple_v, ripple_hz);
  end

  always @(crossing1) if (fd != 0 && $realtime > 0)
    $fwrite(fd, "%.15e\n", `NOW_S + ripple_delay(ripple_v, ripple_hz, in_phase, quadrature, `NOW_S));

endmodule
