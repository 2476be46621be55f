// model testbench: VREF steps from vref_before_v to vref_after_v at t_step_s, EN rises at t_en_s
`timescale 1ns / 1ps

module model_vref_tb #(
    parameter real vref_before_v = 0.5,
    parameter real vref_after_v = 0.5,
    parameter real t_step_s = 1e-6,
    parameter real t_en_s = 5e-6,
    parameter real t_stop_s = 80e-6
);
  real vin, vref, iload, vout, ivin, vpump;
  logic en, pgood, violation, clk, clk_first, rdy, cmp, flagged;
  real vout_at_pgood;

  rectifier source (.ivin(ivin), .vin(vin));
  sieboost_model dut (
      .vin(vin), .en(en), .vref(vref), .ibias(100e-9), .iload(iload), .vout(vout), .pgood(pgood), .ivin(ivin),
      .violation(violation), .vpump(vpump), .clk(clk), .clk_first(clk_first), .rdy(rdy), .cmp(cmp));

  always @(vout) iload = vout / 1e6 + 1e-6 * (1.0 - $exp(-(vout > 0.0 ? vout : 0.0) / 0.05));
  always @(posedge violation) flagged = 1'b1;
  always @(posedge pgood) if (vout_at_pgood < 0) vout_at_pgood = vout;

  initial begin
    flagged = 1'b0;
    vout_at_pgood = -1.0;
    iload = 0.0;
    en = 1'b0;
    vref = vref_before_v;
    fork
      #(t_step_s * 1e9) vref = vref_after_v;
      #(t_en_s * 1e9) en = 1'b1;
    join
    #((t_stop_s - t_en_s) * 1e9);
    $display("result flagged=%0d vout_at_pgood=%0.4f", flagged, vout_at_pgood);
    $finish;
  end
endmodule
