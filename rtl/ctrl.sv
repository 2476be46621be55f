// ctrl: the PGOOD controller of sieboost (VPUMP domain, sky130_fd_sc_hd).
//
// PGOOD may rise only after the comparator has been high for four rising clock edges in a row,
// and clears at once, without waiting for the clock, when the comparator falls or when rdy falls
// (rdy is low while EN is low, while por holds, or while the bias mirrors are not up again).
//
// Four flip-flops form a chain whose first input is tied high and whose asynchronous clear is
// cmp AND rdy. While the clear is released the one shifts along the chain, one stage an edge, so
// pg rises on the fourth rising edge; any fall of cmp or rdy empties the chain within a clear-to-Q
// delay. The chain doubles as a synchroniser: cmp and rdy are asynchronous to clk, and a first stage
// that goes metastable on release has three more edges to settle before it reaches pg.
module ctrl (
    input  logic clk,  // ring clock shifted into the VPUMP domain
    input  logic rdy,  // high: EN high, por released and bias up
    input  logic cmp,  // PGOOD comparator, high while VOUT is above its threshold
    output logic pg    // to outbuf: PGOOD
);
  localparam int unsigned EDGES = 4;  // comparator high for this many rising clock edges

  logic clr_n;
  logic [EDGES-1:0] chain;

  assign clr_n = cmp & rdy;

  always_ff @(posedge clk or negedge clr_n) begin
    if (!clr_n) chain <= '0;
    else chain <= {chain[EDGES-2:0], 1'b1};
  end

  assign pg = chain[EDGES-1];
endmodule
