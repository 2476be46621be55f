// ctrl_tb: self-checking Icarus bench of the PGOOD controller
`timescale 1ns / 1ps

module ctrl_tb;
  logic ck = 1'b0, rdy = 1'bx, cmp = 1'bx;
  logic run, ckh, pg;
  real  half_ns = 500.0;  // half ring period; 1 MHz to start
  int   failures = 0, unknown_outputs = 0, checks = 0;
  int   count = 0;  // reference: gated rising edges with cmp and rdy high since the last clear
  bit   reset_seen = 1'b0;

  // ring clock, free-running
  always #(half_ns) ck = ~ck;

  // clock gate of the shifter's input: a latch transparent while ck is low holds NOT pg, ANDed with ck
  always_latch if (!ck) run = !pg;
  assign ckh = ck & run;

  ctrl dut (.clk(ckh), .rdy(rdy), .cmp(cmp), .pg(pg));

  // reference: the clear is asynchronous, so it acts on any fall of cmp or rdy
  always @(posedge ckh) if (cmp && rdy && count < 4) count <= count + 1;
  always @(negedge cmp or negedge rdy) count <= 0;

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0.3f us: %s (pg %b, cmp %b, rdy %b)", $realtime / 1e3, what, pg, cmp, rdy);
  endtask

  task automatic check(string where);
    logic want;
    want = (cmp && rdy && count >= 4);
    checks++;
    if (pg !== 1'b0 && pg !== 1'b1) begin
      if (reset_seen) begin
        unknown_outputs++;
        $display("UNKNOWN %s at %0t ns: pg = %b", where, $time, pg);
      end
    end else if (reset_seen && pg !== want) begin
      fail($sformatf("%s: pg expected %b (count %0d)", where, want, count));
    end
    if (reset_seen && ckh !== 1'b0 && ckh !== 1'b1) fail($sformatf("%s: ckh = %b", where, ckh));
  endtask

  // check shortly after every edge of either clock and every input change (the RTL has no delays)
  always @(posedge ckh) #1 check("gated clock edge");
  always @(posedge ck) #1 check("ring clock edge");
  always @(cmp or rdy) #1 check("input change");

  // gate monitor: every ckh pulse is a whole high phase of ck, and no rising edge reaches ctrl while pg is high
  real t_ck_rise = 0.0, t_ck_fall = 0.0, t_ckh_rise = 0.0, t_ckh_fall = 0.0, t_pg_rise = 0.0;
  real shortest_high_ns = 1e9, shortest_low_ns = 1e9;
  int  ck_edges = 0, ckh_edges = 0, ckh_edges_at_pg = 0, ck_edges_at_pg = 0, ckh_edges_while_pg = 0, runts = 0;

  always @(posedge ck) begin
    ck_edges++;
    t_ck_rise = $realtime;
  end
  always @(negedge ck) t_ck_fall = $realtime;

  // the checks wait a delta so that ck's own blocks have run; pg changes only after them
  always @(posedge ckh) begin
    ckh_edges++;
    #0;
    if (reset_seen) begin
      if (pg === 1'b1) begin
        ckh_edges_while_pg++;
        fail("rising ckh edge while pg is high");
      end
      if (ck !== 1'b1 || t_ck_rise != $realtime) begin
        runts++;
        fail("ckh rose away from a rising edge of ck");
      end
      if ($realtime - t_ckh_fall < shortest_low_ns) shortest_low_ns = $realtime - t_ckh_fall;
    end
    t_ckh_rise = $realtime;
  end

  always @(negedge ckh) begin
    #0;
    if (reset_seen) begin
      if (ck !== 1'b0 || t_ck_fall != $realtime) begin
        runts++;
        fail($sformatf("ckh pulse of %0.1f ns cut short while ck is high", $realtime - t_ckh_rise));
      end
      if (pg === 1'b1 && t_ckh_rise != t_pg_rise) begin
        ckh_edges_while_pg++;
        fail("falling ckh edge while pg is high, other than the end of the phase that raised it");
      end
      if ($realtime - t_ckh_rise < shortest_high_ns) shortest_high_ns = $realtime - t_ckh_rise;
    end
    t_ckh_fall = $realtime;
  end

  // pg rises in the same time step as its clock edge, after the edge counters
  always @(posedge pg) begin
    t_pg_rise = $realtime;
    ckh_edges_at_pg = ckh_edges;
    ck_edges_at_pg = ck_edges;
  end

  // waits a number of ring periods
  task automatic periods(real n);
    #(n * 2.0 * half_ns);
  endtask

  // one wake: cmp high, rdy high, and PGOOD must have risen within five periods
  task automatic wake(string name);
    rdy = 1'b1;
    periods(0.3);
    cmp = 1'b1;
    periods(5.2);
    if (pg !== 1'b1) fail($sformatf("%s: pg low five clock periods after cmp and rdy rose", name));
  endtask

  // hold PGOOD: pg stays high with no ckh edge
  task automatic hold(string name, real n);
    int start;
    start = ckh_edges;
    periods(n);
    if (pg !== 1'b1) fail($sformatf("%s: pg fell while held", name));
    if (ckh_edges != start) fail($sformatf("%s: %0d ckh edges while pg was held", name, ckh_edges - start));
  endtask

  // one refill: from a held PGOOD, clear at phase clear_at of the ring period (after a rising ck edge),
  // release at the next moment at phase release_at; the gate restarts ckh on the first rising ck edge
  // after the clear, and pg rises on exactly the fourth gated edge after the release, which is also
  // the fourth ring edge
  int fills = 0, fill_edges_low = 99, fill_edges_high = 0;
  task automatic refill(real clear_at, real release_at, bit by_rdy);
    real period_ns, offset;
    int ckh_at_release, ck_at_release, edges;
    period_ns = 2.0 * half_ns;
    if (pg !== 1'b1) fail("refill: pg not held before the clear");
    @(posedge ck) #(clear_at * period_ns);
    if (by_rdy) rdy = 1'b0;
    else cmp = 1'b0;
    #1 if (pg !== 1'b0) fail("refill: pg still high 1 ns after the clear");
    offset = release_at - ($realtime - t_ck_rise) / period_ns;
    if (offset <= 0.0) offset += 1.0;
    #(offset * period_ns);
    rdy = 1'b1;
    cmp = 1'b1;
    ckh_at_release = ckh_edges;
    ck_at_release = ck_edges;

    fork : wait_pg
      @(posedge pg) disable wait_pg;
      begin
        periods(8);
        fail($sformatf("refill (clear %0.3f, release %0.3f): no pg within 8 periods", clear_at, release_at));
        disable wait_pg;
      end
    join
    #1;
    if (pg === 1'b1) begin
      edges = ckh_edges_at_pg - ckh_at_release;
      fills++;
      if (edges < fill_edges_low) fill_edges_low = edges;
      if (edges > fill_edges_high) fill_edges_high = edges;
      if (edges != 4 || ck_edges_at_pg - ck_at_release != 4)
        fail($sformatf("refill (clear %0.3f, release %0.3f): pg after %0d gated and %0d ring edges, not 4",
                       clear_at, release_at, edges, ck_edges_at_pg - ck_at_release));
    end
    hold("after a refill", 3.3);
  endtask

  // the first ckh edge after a clear is the first rising ck edge after it
  bit watch_restart = 1'b0;
  int restarts = 0;
  always @(negedge cmp or negedge rdy) if (reset_seen && pg === 1'b1) watch_restart = 1'b1;
  always @(posedge ck) if (watch_restart) begin
    watch_restart = 1'b0;
    restarts++;
    #0;
    if (ckh !== 1'b1) fail("ckh did not restart on the first rising ck edge after the clear");
  end

  int seed = 20261223;
  real pulse_us[5] = '{0.5, 2.0, 5.0, 10.0, 20.0};  // EN-low pulses of the reenable bench
  initial begin
    // reset test: the flops and the inputs start unknown; rdy settling low must clear the flops
    #1 rdy = 1'b0;
    cmp = 1'b0;
    #2 reset_seen = 1'b1;
    periods(3);
    if (pg !== 1'b0) begin
      unknown_outputs += (pg === 1'bx || pg === 1'bz);
      $display("reset: pg = %b while rdy is low", pg);
    end

    // four edges at the ring's slowest clock (0.6 MHz) and its fastest (1.6 MHz)
    half_ns = 833.0;
    wake("first wake at 0.6 MHz");

    // a long hold: 2 ms, the clock stopped at the gate
    hold("2 ms hold at 0.6 MHz", 1200);
    cmp = 1'b0; periods(2);
    half_ns = 312.5;
    wake("wake at 1.6 MHz");
    hold("hold at 1.6 MHz", 50);
    half_ns = 500.0;

    // clears between clock edges: cmp falls a quarter period after a ring edge, then rdy
    @(posedge ck) #(half_ns / 2) cmp = 1'b0;
    #2 if (pg !== 1'b0) fail("pg still high 2 ns after cmp fell");
    periods(1);
    cmp = 1'b1;
    periods(5);
    @(posedge ck) #(half_ns / 2) rdy = 1'b0;
    #2 if (pg !== 1'b0) fail("pg still high 2 ns after rdy fell");

    // refills: the clear and its release walked through the ring's phase, 16 positions each
    wake("before the refills");
    for (int i = 0; i < 16; i++)
      for (int j = 0; j < 16; j++)
        refill((i + 0.5) / 16.0, (j + 0.25) / 16.0, (i + j) % 2);

    // re-enable pulses of the reenable bench, from a settled PGOOD
    foreach (pulse_us[i]) begin
      wake($sformatf("before the %0.1f us pulse", pulse_us[i]));
      rdy = 1'b0;
      #(pulse_us[i] * 1000.0);
      wake($sformatf("after the %0.1f us pulse", pulse_us[i]));
    end

    // EN chatter: rdy toggles every 0.3 to 3.5 periods for 100 toggles; then it settles
    for (int n = 0; n < 100; n++) begin
      #((0.3 + 3.2 * ($urandom(seed) % 1000) / 1000.0) * 2.0 * half_ns);
      seed++;
      rdy = ~rdy;
    end
    wake("after EN chatter");

    // comparator chatter near its threshold: cmp toggles every 0.1 to 3.5 periods
    for (int n = 0; n < 200; n++) begin
      #((0.1 + 3.4 * ($urandom(seed) % 1000) / 1000.0) * 2.0 * half_ns);
      seed++;
      cmp = ~cmp;
    end
    cmp = 1'b0;
    periods(1);
    wake("after comparator chatter");

    rdy = 1'b0;
    periods(2);
    $display("checks = %0d", checks);
    $display("refills = %0d, gated edges from release to pg %0d to %0d, restarts after a clear of a held pg %0d",
             fills, fill_edges_low, fill_edges_high, restarts);
    $display("ckh: shortest high %0.1f ns, shortest low %0.1f ns, %0d cut pulses, %0d edges while pg high",
             shortest_high_ns, shortest_low_ns, runts, ckh_edges_while_pg);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("ctrl_tb done");
    $finish;
  end
endmodule
