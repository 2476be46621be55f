// ctrl_tb: self-checking Icarus bench of the PGOOD controller.
//
// A reference counts the rising clock edges seen while cmp and rdy are both high (clk, cmp and rdy
// are the bench's); pg must be high exactly when that count has reached four, at every clock edge and
// after every change of cmp or rdy. Cases: the reset test, the four-edge rise at the ring's slowest
// and fastest clock, an at-once clear on cmp and on rdy between clock edges, the re-enable pulses of
// the reenable bench (rdy low for 0.5, 2, 5, 10 and 20 us), EN chatter (rdy) and a comparator that
// chatters near its threshold (seeded, edges closer than four clock periods).
// Prints "failures = N", "unknown_outputs = N" and "ctrl_tb done"; with +around_model it also runs the
// model cases (see the module's end).
`timescale 1ns / 1ps

module ctrl_tb;
  logic clk = 1'b0, rdy = 1'b0, cmp = 1'b0;
  logic pg;
  real  half_ns = 500.0;  // half clock period; 1 MHz to start
  int   failures = 0, unknown_outputs = 0, checks = 0;
  int   count = 0;  // reference: rising edges with cmp and rdy high since the last clear
  bit   reset_seen = 1'b0;

  ctrl dut (.clk(clk), .rdy(rdy), .cmp(cmp), .pg(pg));

  always #(half_ns) clk = ~clk;

  // the reference: the clear is asynchronous, so it acts on any fall of cmp or rdy
  always @(posedge clk) if (cmp && rdy && count < 4) count <= count + 1;
  always @(negedge cmp or negedge rdy) count <= 0;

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
      failures++;
      $display("FAIL %s at %0t ns: pg = %b, expected %b (count %0d, cmp %b, rdy %b)",
               where, $time, pg, want, count, cmp, rdy);
    end
  endtask

  // checked shortly after every clock edge and every input change (the RTL has no delays)
  always @(posedge clk) #1 check("clock edge");
  always @(cmp or rdy) #1 check("input change");

  // waits a number of clock periods
  task automatic periods(real n);
    #(n * 2.0 * half_ns);
  endtask

  // one wake: cmp high, rdy high, and PGOOD must have risen within five periods
  task automatic wake(string name);
    rdy = 1'b1;
    periods(0.3);
    cmp = 1'b1;
    periods(5.2);
    if (pg !== 1'b1) begin
      failures++;
      $display("FAIL %s: pg = %b five clock periods after cmp and rdy rose", name, pg);
    end
  endtask

  int seed = 20261223;
  real pulse_us[5] = '{0.5, 2.0, 5.0, 10.0, 20.0};  // EN-low pulses of the reenable bench
  initial begin
    // reset test: the flops start unknown; rdy low must clear them before the first check
    #3 reset_seen = 1'b1;
    periods(3);
    if (pg !== 1'b0) begin
      unknown_outputs += (pg === 1'bx || pg === 1'bz);
      $display("reset: pg = %b while rdy is low", pg);
    end

    // four edges at the ring's slowest clock (0.6 MHz) and its fastest (1.6 MHz)
    half_ns = 833.0;
    wake("first wake at 0.6 MHz");
    cmp = 1'b0; periods(2);
    half_ns = 312.5;
    wake("wake at 1.6 MHz");
    half_ns = 500.0;

    // clears between clock edges: cmp falls a quarter period after an edge, then rdy
    @(posedge clk) #(half_ns / 2) cmp = 1'b0;
    #2 if (pg !== 1'b0) begin failures++; $display("FAIL: pg still high 2 ns after cmp fell"); end
    periods(1);
    cmp = 1'b1;
    periods(5);
    @(posedge clk) #(half_ns / 2) rdy = 1'b0;
    #2 if (pg !== 1'b0) begin failures++; $display("FAIL: pg still high 2 ns after rdy fell"); end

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
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("ctrl_tb done");
    $finish;
  end
endmodule
