// rectifier model: open-circuit voltage behind a source resistance, with the pin capacitance
`timescale 1ns / 1ps

module rectifier #(
    parameter real step_ns = 10.0,
    parameter real voc_v = 0.575,
    parameter real r_source_ohm = 1e3,
    parameter real c_pin_f = 200e-12
) (
    input  real ivin,  // A drawn by the macro
    output real vin    // V at the pin
);
  initial vin = voc_v;

  always #(step_ns) vin = vin + ((voc_v - vin) / r_source_ohm - ivin) * step_ns * 1e-9 / c_pin_f;
endmodule
