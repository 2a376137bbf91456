// Reference buffer model testbench
`timescale 1ns / 1ps

module tb_refbuf;
  real vin, iload, vout;
  real low, high, vref, amplitude, period_us, tail_us, sample_ns, stop_us, t_us, phase;
  string stimulus, path;
  integer packets, fd, index;

  refbuf_model #(
`include "refbuf_params.svh"
  ) dut (
      .vin(vin),
      .iload(iload),
      .vout(vout)
  );

  // Read the run's settings
  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "tb_refbuf: no +stimulus=step|kickback");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "tb_refbuf: no +out=FILE");
    if (!$value$plusargs("low=%f", low)) low = 0.35;
    if (!$value$plusargs("high=%f", high)) high = 0.55;
    if (!$value$plusargs("vref=%f", vref)) vref = 0.45;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.4e-3;
    if (!$value$plusargs("period_us=%f", period_us)) period_us = 5.0;
    if (!$value$plusargs("packets=%d", packets)) packets = 10;
    if (!$value$plusargs("tail_us=%f", tail_us)) tail_us = 0.0;
    if (!$value$plusargs("sample_ns=%f", sample_ns)) sample_ns = 2.0;
    if (stimulus == "step") stop_us = 100.0;
    else if (stimulus == "kickback") stop_us = 20.0 + packets * period_us + tail_us;
    else $fatal(1, "tb_refbuf: unknown stimulus %s", stimulus);

    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "tb_refbuf: cannot write %s", path);
    $fdisplay(fd, "time v(vout)");
    vin = stimulus == "step" ? low : vref;
    iload = 0;
  end

  // Drive the input and the load half a step after the model, so the order of events never matters
  initial begin
    #0.5;
    forever begin
      t_us = $realtime / 1000.0;
      if (stimulus == "step") begin
        vin = (t_us >= 20.0 && t_us < 60.0) ? high : low;
      end else begin
        // Packets of alternating sign every period after 20 us, 5 ns edges, 50 ns in all
        iload = 0;
        if (t_us >= 20.0) begin
          index = $rtoi((t_us - 20.0) / period_us);
          phase = (t_us - 20.0 - index * period_us) * 1000.0;
          if (index < packets && phase < 55.0)
            iload = (index % 2 ? -amplitude : amplitude) *
                    (phase < 5.0 ? phase / 5.0 : (phase > 50.0 ? (55.0 - phase) / 5.0 : 1.0));
        end
      end
      #1;
    end
  end

  // Record the output
  initial begin
    #1;
    forever begin
      $fdisplay(fd, "%.9e %.9e", $realtime * 1e-9, vout);
      if ($realtime >= stop_us * 1000.0) begin
        $fclose(fd);
        $finish;
      end
      #(sample_ns);
    end
  end
endmodule
