// ctrl_model_tb: the controller inside the macro's real-number model, driven as a tag drives it
`timescale 1ns / 1ps

module ctrl_model_tb;
  localparam real STEP_NS = 10.0;
  localparam real VOUT_AT_RISE_V = 0.88;  // the specification's lowest PGOOD rising threshold
  localparam real WAKE_NS = 100e3;  // EN to PGOOD, the specification's limit

  real vin, vref = 0.5, ibias = 100e-9, iload = 0.0, vout, ivin, vpump, extra_a = 0.0;
  logic en = 1'b0, pgood, violation, clk, clk_first, rdy, cmp;
  int failures = 0, unknown_outputs = 0, rises = 0;
  real t_cmp_rise = 0.0, period_ns = 1000.0, t_clk_last = 0.0;
  logic pgood_last = 1'b0, cmp_last = 1'b0, clk_last = 1'b0, checking = 1'b1, allowed_last = 1'b0;
  logic ctrl_clk_last = 1'b0, pg_last = 1'b0;
  int ctrl_edges = 0, fill_edges = 0, fills = 0, fill_edges_low = 99, fill_edges_high = 0;

  rectifier #(.step_ns(STEP_NS), .voc_v(0.575)) source (.ivin(ivin), .vin(vin));
  sieboost_model #(.step_ns(STEP_NS)) dut (
      .vin(vin), .en(en), .vref(vref), .ibias(ibias), .iload(iload), .vout(vout), .pgood(pgood), .ivin(ivin),
      .violation(violation), .vpump(vpump), .clk(clk), .clk_first(clk_first), .rdy(rdy), .cmp(cmp));

  // load: 1 MOhm and a 1 uA sink that falls to zero at 0 V, plus the chatter case's extra
  always #(STEP_NS) iload = vout / 1e6 + (1e-6 + extra_a) * (1.0 - $exp(-(vout > 0.0 ? vout : 0.0) / 0.05));

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0.2f us: %s (VOUT %0.3f V, EN %b, rdy %b, cmp %b)", $realtime / 1e3, what, vout, en, rdy, cmp);
  endtask

  // the checks, half a step after each model step
  initial #(STEP_NS / 2) forever begin
    if (pgood !== 1'b0 && pgood !== 1'b1) begin
      unknown_outputs++;
      $display("UNKNOWN at %0.2f us: pgood = %b", $realtime / 1e3, pgood);
    end else if (checking) begin
      if (clk && !clk_last) begin
        if (t_clk_last > 0.0) period_ns = $realtime - t_clk_last;
        t_clk_last = $realtime;
      end
      if (cmp && !cmp_last) t_cmp_rise = $realtime;
      // the model computes PGOOD from the controller's output of the step before: one step of lag
      if (pgood && !allowed_last) fail("PGOOD high a step after EN, rdy or the comparator fell");
      if (pgood && !pgood_last) begin
        rises++;
        if ($realtime - t_cmp_rise < 3.0 * period_ns) fail("PGOOD rose less than three clock periods after the comparator");
        if (vout < VOUT_AT_RISE_V) fail("PGOOD rose with VOUT under 0.88 V");
      end

      // the controller's clock: whole high phases of the ring's clock, none while pg is high, and
      // exactly four from the release of the clear to pg; an edge in the release's own step counts,
      // because the model sets rdy and cmp in the same step, before the controller acts on the edge
      if (dut.ctrl_clk !== 1'b0 && dut.ctrl_clk !== 1'b1) fail("the controller's clock is unknown");
      if (dut.ctrl_clk && !clk) fail("the controller's clock high while the ring's clock is low");
      if (rdy && cmp && !allowed_last) fill_edges = 0;
      if (dut.ctrl_clk && !ctrl_clk_last) begin
        ctrl_edges++;
        fill_edges++;
        if (!(clk && !clk_last)) fail("the controller's clock rose away from a rising ring clock edge");
        if (pg_last) fail("a controller clock edge while pg is high");
      end
      if (!dut.ctrl_clk && ctrl_clk_last && clk) fail("a controller clock pulse cut short while the ring's clock is high");
      if (dut.pg && !pg_last) begin
        fills++;
        if (fill_edges < fill_edges_low) fill_edges_low = fill_edges;
        if (fill_edges > fill_edges_high) fill_edges_high = fill_edges;
        if (fill_edges != 4) fail($sformatf("pg rose after %0d controller clock edges from the release, not 4", fill_edges));
      end
    end
    if (violation !== 1'b0 && violation !== 1'b1) begin
      unknown_outputs++;
      $display("UNKNOWN at %0.2f us: violation = %b", $realtime / 1e3, violation);
    end
    allowed_last = en && rdy && cmp;
    pgood_last = pgood;
    cmp_last = cmp;
    clk_last = clk;
    ctrl_clk_last = dut.ctrl_clk;
    pg_last = dut.pg;
    #(STEP_NS);
  end

  // EN high, and PGOOD must follow within the wake-up limit
  task automatic enable_and_wait(string name);
    real t0;
    en = 1'b1;
    t0 = $realtime;
    while (pgood !== 1'b1 && $realtime - t0 < WAKE_NS) #(STEP_NS);
    if (pgood !== 1'b1) fail({name, ": no PGOOD within 100 us of EN"});
    #5000;
  endtask

  int seed = 20261223;
  real pulse_us[5] = '{0.5, 2.0, 5.0, 10.0, 20.0};  // EN-low pulses of the reenable bench

  initial begin
    #5000;
    enable_and_wait("start-up");

    // a long hold: PGOOD high for 300 us with the controller's clock stopped
    begin
      int start;
      start = ctrl_edges;
      #300e3;
      if (pgood !== 1'b1) fail("PGOOD fell in the long hold");
      if (ctrl_edges != start) fail($sformatf("%0d controller clock edges in the long hold", ctrl_edges - start));
    end

    foreach (pulse_us[i]) begin
      en = 1'b0;
      #(pulse_us[i] * 1e3);
      enable_and_wait($sformatf("after the %0.1f us EN-low pulse", pulse_us[i]));
    end

    // EN chatter: 40 toggles 0.3 to 3.3 us apart, then high
    for (int n = 0; n < 40; n++) begin
      #((0.3 + 3.0 * ($urandom(seed) % 1000) / 1000.0) * 1e3);
      seed++;
      en = ~en;
    end
    enable_and_wait("after EN chatter");

    // load chatter: 18 uA more than the LDO's limit, on and off 0.2 to 2.2 us at a time, so that VOUT
    // and the comparator move across its threshold
    for (int n = 0; n < 120; n++) begin
      #((0.2 + 2.0 * ($urandom(seed) % 1000) / 1000.0) * 1e3);
      seed++;
      extra_a = (extra_a > 0.0) ? 0.0 : 18e-6;
    end
    extra_a = 0.0;
    #20000;
    if (pgood !== 1'b1) fail("no PGOOD 20 us after the load chatter ended");
    if (violation !== 1'b0) fail("a violation flagged with settled host inputs");

    // a late VREF: 0.35 V until 20 us after EN; the model must flag it
    en = 1'b0;
    #10000;
    vref = 0.35;
    #2000;
    checking = 1'b0;  // the model is outside its rules from here
    en = 1'b1;
    #20000;
    vref = 0.5;
    #20000;
    if (violation !== 1'b1) fail("no violation flagged with VREF late");

    en = 1'b0;
    #2000;
    $display("pgood_rises = %0d", rises);
    $display("fills = %0d, controller clock edges from release to pg %0d to %0d", fills, fill_edges_low, fill_edges_high);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("ctrl_model_tb done");
    $finish;
  end
endmodule
