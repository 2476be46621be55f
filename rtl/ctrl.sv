// ctrl: PGOOD controller (VPUMP domain, sky130_fd_sc_hd)
//
// pg also stops this block's clock: the clock shifter gates the ring's clock with a latch that holds
// NOT pg while the clock is low, so clk has no edge while pg is high and the chain holds its state
// unclocked. Only the asynchronous clear (cmp AND rdy) can end PGOOD, and the chain refills from empty
// after it: pg rises on the fourth rising edge after the release.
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
