// sieboost model wake-up testbench
//
// The macro's parameters come from model_params.svh on the include path (written by the model
// bench). Host rails: VREF, IBIAS, the rectifier and a load of 1 MOhm in parallel with a sink of
// iload_a less 1 uA that falls to zero at 0 V, as in the transistor benches.
`timescale 1ns / 1ps

module wake_tb #(
    parameter real voc_v = 0.575,
    parameter real vref_v = 0.5,
    parameter real ibias_a = 100e-9,
    parameter real iload_a = 2e-6,
    parameter real t_en_s = 5e-6,
    parameter real t_stop_s = 75e-6,
    parameter real step_ns = 10.0
);
  real vin, vref, ibias, iload, vout, ivin, vpump;
  logic en, pgood, violation, clk, clk_first, rdy, cmp;
  integer file;

  rectifier #(.step_ns(step_ns), .voc_v(voc_v)) source (.ivin(ivin), .vin(vin));

  sieboost_model #(
`include "model_params.svh"
  ) dut (
      .vin(vin), .en(en), .vref(vref), .ibias(ibias), .iload(iload), .vout(vout), .pgood(pgood), .ivin(ivin),
      .violation(violation), .vpump(vpump), .clk(clk), .clk_first(clk_first), .rdy(rdy), .cmp(cmp)
  );

  // load on VOUT
  always @(vout) iload = vout / 1e6 + (iload_a - 1e-6) * (1.0 - $exp(-(vout > 0.0 ? vout : 0.0) / 0.05));

  initial begin
    string name;
    if (!$value$plusargs("out=%s", name)) name = "model_wave.txt";
    file = $fopen(name, "w");
    vref = vref_v;
    ibias = ibias_a;
    en = 1'b0;
    iload = 0.0;
    #(t_en_s * 1e9) en = 1'b1;
    #((t_stop_s - t_en_s) * 1e9);
    $fclose(file);
    $finish;
  end

  // one row a step: time, EN, then each logic output at its own supply's level
  always #(step_ns) begin
    $fwrite(file, "%e %d %e %e %e %e %e %e %e %e %d\n", $realtime * 1e-9, en, clk ? vin : 0.0, rdy ? vpump : 0.0,
            cmp ? vpump : 0.0, vout, pgood ? vout : 0.0, vpump, vin, ivin, violation);
  end
endmodule
