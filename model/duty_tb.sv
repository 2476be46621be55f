// sieboost model duty-cycled run against a finite harvest budget
//
// A weak harvester (voc_v behind r_source_ohm) charges a storage capacitor on VIN; EN pulses of
// width_s repeat every period_s. The macro's parameters come from model_params.svh on the include
// path. One row every sample_ns: time, EN, PGOOD, VOUT, VPUMP, VIN, VIN current.
`timescale 1ns / 1ps

module duty_tb #(
    parameter real voc_v = 0.60,
    parameter real r_source_ohm = 100e3,
    parameter real c_store_f = 47e-9,
    parameter real vref_v = 0.5,
    parameter real ibias_a = 100e-9,
    parameter real iload_a = 2e-6,
    parameter real t_first_s = 20e-6,
    parameter real width_s = 100e-6,
    parameter real period_s = 1e-3,
    parameter int  pulses = 12,
    parameter real step_ns = 10.0,
    parameter real sample_ns = 100.0
);
  real vin, vref, ibias, iload, vout, ivin, vpump;
  logic en, pgood, violation, clk, clk_first, rdy, cmp;
  integer file;

  // storage capacitor in parallel with the pin's 200 pF
  rectifier #(.step_ns(step_ns), .voc_v(voc_v), .r_source_ohm(r_source_ohm), .c_pin_f(c_store_f + 200e-12)) source (
      .ivin(ivin), .vin(vin));

  sieboost_model #(
`include "model_params.svh"
  ) dut (
      .vin(vin), .en(en), .vref(vref), .ibias(ibias), .iload(iload), .vout(vout), .pgood(pgood), .ivin(ivin),
      .violation(violation), .vpump(vpump), .clk(clk), .clk_first(clk_first), .rdy(rdy), .cmp(cmp)
  );

  // load on VOUT
  always @(vout) iload = vout / 1e6 + (iload_a - 1e-6) * (1.0 - $exp(-(vout > 0.0 ? vout : 0.0) / 0.05));

  // EN pulses
  initial begin
    string name;
    if (!$value$plusargs("out=%s", name)) name = "duty_wave.txt";
    file = $fopen(name, "w");
    vref = vref_v;
    ibias = ibias_a;
    en = 1'b0;
    iload = 0.0;
    #(t_first_s * 1e9);
    repeat (pulses) begin
      en = 1'b1;
      #(width_s * 1e9) en = 1'b0;
      #((period_s - width_s) * 1e9);
    end
    $fclose(file);
    $finish;
  end

  always #(sample_ns) begin
    $fwrite(file, "%e %d %d %e %e %e %e %d\n", $realtime * 1e-9, en, pgood, vout, vpump, vin, ivin, violation);
  end
endmodule
