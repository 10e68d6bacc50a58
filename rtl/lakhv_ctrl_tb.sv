// Self-checking testbench of lakhv_ctrl around a behavioural comparator
`timescale 1ns / 1ps

module lakhv_ctrl_tb;

  localparam real PERIOD_NS = 200.0;
  localparam real CMP_DELAY_NS = 30.0;

  logic       clk = 1'b0;
  logic       rstn = 1'b1;
  logic       cmp = 1'b0;
  logic [3:0] level_pin = 4'd10;
  logic [4:0] trim;
  logic       cal, rst, pen, ready, dis;
  logic [3:0] level;

  lakhv_ctrl dut (
    .clk(clk), .rstn(rstn), .cmp(cmp), .level_pin(level_pin),
    .trim(trim), .cal(cal), .rst(rst), .pen(pen), .ready(ready),
    .level(level), .dis(dis)
  );

  always #(PERIOD_NS / 2) clk = !clk;

  // Comparator model
  // INP is VREF while cal is high and TAP otherwise, INN is VREF. Raising the code lowers
  // the trip point seen at INP by one LSB a code, and code 16 adds nothing.
  real offset_mv = 0.0;
  real lsb_mv = 1.2;
  real tap_mv = -1200.0;

  function automatic logic decide(input logic [4:0] code, input logic calibrating);
    real input_mv;
    input_mv = calibrating ? 0.0 : tap_mv;
    return (input_mv + offset_mv + (real'(code) - 16.0) * lsb_mv) > 0.0;
  endfunction

  // Loop model for the level tests: the pump adds 40 mV a cycle while the comparator says
  // "below", the discharge takes 15 mV a cycle, and REF follows the code with a time constant
  // of 2.7 cycles. Trip points are 6.0 V + 0.2 V a code, and TAP is VOUT / 7.5 less REF. There
  // is no load. The pump's stages keep the charge of the VOUT at which it last ran, so a cycle
  // after a lower adds a fifth of the difference as well (the transistors overshoot to 8.27 V
  // after 9.0 to 8.0 V at ss_hot with no load).
  bit  loop_mode = 1'b0;
  real vout_mv = 0.0;
  real stage_mv = 0.0;
  real ref_code = 10.0;

  function automatic real trip_mv(input real code);
    return 6000.0 + 200.0 * code;
  endfunction

  always @(posedge clk) begin
    if (loop_mode) begin
      if (!cmp && pen) begin
        vout_mv = vout_mv + 40.0 + (stage_mv > vout_mv ? 0.2 * (stage_mv - vout_mv) : 0.0);
        stage_mv = vout_mv;
      end
      if (dis)         vout_mv = vout_mv - 15.0;
      ref_code = ref_code + (real'(level) - ref_code) * 0.31;
      tap_mv = (vout_mv - trip_mv(ref_code)) / 7.5;
    end
  end

  logic decision;

  always @(negedge clk) begin
    decision = decide(trim, cal);
    #(CMP_DELAY_NS) cmp = decision;
  end

  // Bookkeeping
  int failures = 0;
  int unknown_outputs = 0;
  bit watching = 1'b0;
  int edge_count = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ns, edge %0d: %s", $time, edge_count, what);
  endtask

  // Reduction XOR, because $isunknown of a concatenation misreads in Icarus 13
  function automatic bit outputs_known();
    return (^{trim, cal, rst, pen, ready, level, dis}) !== 1'bx;
  endfunction

  // PEN may rise only on a falling edge of CLK, half a period from the clock driver's latch
  realtime fall_time = 0.0;
  realtime rst_fall_time = 0.0;
  realtime pen_rise_time = 0.0;

  always @(negedge clk) fall_time = $realtime;
  always @(negedge rst) rst_fall_time = $realtime;

  always @(posedge pen) begin
    pen_rise_time = $realtime;
    if (watching && pen_rise_time != fall_time)
      fail($sformatf("PEN rose %0.1f ns after a falling edge of CLK", pen_rise_time - fall_time));
  end

  always @(clk) begin
    if (watching && !outputs_known()) begin
      unknown_outputs++;
      $display("UNKNOWN at %0t ns: trim=%b cal=%b rst=%b pen=%b ready=%b level=%b dis=%b",
               $time, trim, cal, rst, pen, ready, level, dis);
    end
  end

  logic [3:0] want_level = 4'd10;

  task automatic expect_outputs(input logic [4:0] want_trim, input logic want_cal,
                                input logic want_rst, input logic want_pen,
                                input logic want_ready, input string where);
    if (trim !== want_trim || cal !== want_cal || rst !== want_rst ||
        pen !== want_pen || ready !== want_ready || level !== want_level || dis !== 1'b0)
      fail($sformatf("%s: trim=%b cal=%b rst=%b pen=%b ready=%b level=%0d dis=%b, expected %b %b %b %b %b %0d 0",
                     where, trim, cal, rst, pen, ready, level, dis,
                     want_trim, want_cal, want_rst, want_pen, want_ready, want_level));
  endtask

  // Reset off the clock edges, outputs checked before any edge arrives
  task automatic assert_reset();
    @(posedge clk);
    #(PERIOD_NS * 0.3);
    rstn = 1'b0;
    #1;
    expect_outputs(5'd0, 1'b1, 1'b1, 1'b0, 1'b0, "asynchronous reset");
    repeat (3) @(posedge clk);
    #1;
    expect_outputs(5'd0, 1'b1, 1'b1, 1'b0, 1'b0, "held in reset");
  endtask

  // One power-up, edge by edge: edge 1 is the first rising edge after rstn rises
  task automatic power_up(input real offset, input real lsb, input logic [4:0] want_code,
                          input string name);
    logic [4:0] expected;
    logic [4:0] probe;
    int first_trim_edge;
    int cal_low_edge;
    int rst_low_edge;
    int pen_edge;
    int ready_edge;
    logic sampled_cmp;

    offset_mv = offset;
    lsb_mv = lsb;
    tap_mv = -1200.0;
    assert_reset();

    @(negedge clk);
    #(PERIOD_NS * 0.15);
    rstn = 1'b1;

    expected = '0;
    probe = '0;
    first_trim_edge = 0;
    cal_low_edge = 0;
    rst_low_edge = 0;
    pen_edge = 0;
    ready_edge = 0;
    edge_count = 0;

    while (edge_count < 60) begin
      @(posedge clk);
      sampled_cmp = cmp;
      edge_count++;
      #1;

      // Expected state after this edge
      if (edge_count == 34) begin
        probe = 5'b10000;
        expected = probe;
      end else if (edge_count > 34 && edge_count <= 44 && edge_count % 2 == 0) begin
        if (sampled_cmp) expected = expected & ~probe;
        probe = probe >> 1;
        expected = expected | probe;
      end

      if (first_trim_edge == 0 && trim !== 5'd0) first_trim_edge = edge_count;
      if (cal_low_edge == 0 && cal === 1'b0) cal_low_edge = edge_count;
      if (rst_low_edge == 0 && rst === 1'b0) rst_low_edge = edge_count;
      if (pen_edge == 0 && pen === 1'b1) pen_edge = edge_count;
      if (ready_edge == 0 && ready === 1'b1) ready_edge = edge_count;

      if (edge_count < 34)
        expect_outputs(5'd0, 1'b1, 1'b1, 1'b0, 1'b0, {name, " settle"});
      else if (edge_count < 44)
        expect_outputs(expected, 1'b1, 1'b1, 1'b0, 1'b0, {name, " search"});
      else if (edge_count < 46)
        expect_outputs(want_code, 1'b0, 1'b1, 1'b0, 1'b0, {name, " connect"});
      else if (edge_count == 46)
        expect_outputs(want_code, 1'b0, 1'b0, 1'b0, 1'b0, {name, " release, PEN still low"});
      else if (edge_count < 50)
        expect_outputs(want_code, 1'b0, 1'b0, 1'b1, 1'b0, {name, " run below"});
      else
        expect_outputs(want_code, 1'b0, 1'b0, 1'b1, 1'b1, {name, " run, ready"});

      // TAP goes above VREF for the one decision between edges 49 and 50, then falls back
      if (edge_count == 49) tap_mv = 50.0;
      if (edge_count == 50) tap_mv = -50.0;
    end

    if (expected !== want_code)
      fail($sformatf("%s: testbench search model gives %0d, table says %0d",
                     name, expected, want_code));
    if (first_trim_edge != 34)
      fail($sformatf("%s: search began at edge %0d, not 2 + 32 = 34", name, first_trim_edge));
    if (cal_low_edge != 44)
      fail($sformatf("%s: cal fell at edge %0d, not 34 + 5 x 2 = 44", name, cal_low_edge));
    if (rst_low_edge != 46)
      fail($sformatf("%s: rst fell at edge %0d, not 44 + 2 = 46", name, rst_low_edge));
    if (pen_edge != 47)
      fail($sformatf("%s: pen first seen high at edge %0d, not 47", name, pen_edge));
    if (pen_rise_time - rst_fall_time != PERIOD_NS / 2)
      fail($sformatf("%s: pen rose %0.1f ns after rst fell, not half a period",
                     name, pen_rise_time - rst_fall_time));
    if (ready_edge != 50)
      fail($sformatf("%s: ready rose at edge %0d, not 50", name, ready_edge));
    $display("%s: offset %0.2f mV, LSB %0.2f mV, code %0d (expected %0d)",
             name, offset, lsb, trim, want_code);
  endtask

  // Level tests

  // Codes that the level output may show while a test runs
  logic [3:0] allowed_old = 4'd10;
  logic [3:0] allowed_new = 4'd10;
  int since_pass = 100;
  bit ready_was = 1'b0;

  always @(level) begin
    if (watching && rstn && level !== allowed_old && level !== allowed_new)
      fail($sformatf("level went to %0d, only %0d or %0d allowed", level, allowed_old, allowed_new));
  end

  // No discharge during the blank, and READY only near the trip point of the code passed
  always @(posedge clk) begin
    #2;
    if (loop_mode) begin
      if (dis === 1'b1 && since_pass < 16)
        fail($sformatf("dis high %0d cycles after a new code", since_pass));
      if (dis === 1'b1 && vout_mv < trip_mv(real'(level)) - 30.0)
        fail($sformatf("dis high with VOUT at %0.0f mV, below level %0d", vout_mv, level));
      if (ready === 1'b1 && !ready_was && (vout_mv - trip_mv(real'(level)) > 100.0 ||
                                            vout_mv - trip_mv(real'(level)) < -100.0))
        fail($sformatf("ready rose at %0.0f mV with level %0d", vout_mv, level));
      ready_was = ready;
    end
  end

  logic [3:0] level_seen;

  always @(posedge clk) begin
    #3;
    if (level !== level_seen) since_pass = 0;
    else if (since_pass < 100) since_pass++;
    level_seen = level;
  end

  // Pins move bits in first_bits at phase ns after a rising edge, the rest skew ns later
  task automatic move_pins(input logic [3:0] code, input logic [3:0] first_bits,
                           input real phase, input real skew);
    @(posedge clk);
    #(phase);
    level_pin = (level_pin & ~first_bits) | (code & first_bits);
    #(skew);
    level_pin = code;
  endtask

  // The code passes on the fourth rising edge after the pins move, at once, never through another
  task automatic sync_step(input logic [3:0] code, input real phase, input real skew,
                           input logic [3:0] first_bits, input string name);
    int edges;
    allowed_old = level;
    allowed_new = code;
    move_pins(code, first_bits, phase, skew);
    edges = 0;
    while (level !== code && edges < 8) begin
      @(posedge clk);
      #1;
      edges++;
    end
    if (level !== code)
      fail($sformatf("%s: level %0d, not %0d, 8 edges after the pins moved", name, level, code));
    else if (skew == 0.0 && edges != 4)
      fail($sformatf("%s: passed on edge %0d after the pins moved, not 4", name, edges));
    repeat (4) @(posedge clk);
    $display("%s: level %0d after %0d edges", name, level, edges);
  endtask

  // Waits up to max_cycles for READY, then checks VOUT against the new trip point
  task automatic regulate(input int max_cycles, input string name);
    int cycles;
    cycles = 0;
    while (ready !== 1'b1 && cycles < max_cycles) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    if (ready !== 1'b1)
      fail($sformatf("%s: no ready in %0d cycles, VOUT %0.0f mV, level %0d",
                     name, max_cycles, vout_mv, level));
    repeat (20) @(posedge clk);
    #1;
    if (vout_mv - trip_mv(real'(level)) > 60.0 || vout_mv - trip_mv(real'(level)) < -60.0)
      fail($sformatf("%s: VOUT %0.0f mV against a trip point of %0.0f mV",
                     name, vout_mv, trip_mv(real'(level))));
    if (dis !== 1'b0) fail($sformatf("%s: dis still high in regulation", name));
    $display("%s: ready after %0d cycles, VOUT %0.0f mV, level %0d", name, cycles, vout_mv, level);
  endtask

  task automatic level_change(input logic [3:0] code, input string name);
    bit dis_seen;
    bit ready_fell;
    int cycles;
    allowed_old = level;
    allowed_new = code;
    dis_seen = 1'b0;
    ready_fell = 1'b0;
    move_pins(code, 4'hf, 20.0, 0.0);
    for (cycles = 0; cycles < 30; cycles++) begin
      @(posedge clk);
      #1;
      if (ready === 1'b0) ready_fell = 1'b1;
      if (dis === 1'b1) dis_seen = 1'b1;
    end
    if (!ready_fell) fail($sformatf("%s: ready did not fall at the new code", name));
    // A one-code raise can be pumped within the blank, and its overshoot is then discharged
    if (code > allowed_old + 1 && dis_seen) fail($sformatf("%s: discharge on a raise", name));
    if (code < allowed_old && !dis_seen) fail($sformatf("%s: no discharge on a lower", name));
    regulate(400, name);
  endtask

  task automatic level_run();
    power_up(0.0, 1.2, 5'd16, "level run start");
    vout_mv = trip_mv(10.0) + 10.0;
    stage_mv = vout_mv;
    ref_code = 10.0;
    loop_mode = 1'b1;
    repeat (30) @(posedge clk);

    // several bits at once, and apart by 90 ns on either side of an edge
    sync_step(4'd7, 50.0, 0.0, 4'hf, "10 to 7");
    sync_step(4'd8, 50.0, 0.0, 4'hf, "7 to 8");
    sync_step(4'd11, 50.0, 0.0, 4'hf, "8 to 11");
    sync_step(4'd12, 50.0, 0.0, 4'hf, "11 to 12");
    sync_step(4'd15, 50.0, 0.0, 4'hf, "12 to 15");
    sync_step(4'd0, 50.0, 0.0, 4'hf, "15 to 0");
    sync_step(4'd15, 50.0, 0.0, 4'hf, "0 to 15");
    sync_step(4'd0, 150.0, 90.0, 4'b1000, "15 to 0, bit 3 first, skewed across an edge");
    sync_step(4'd7, 150.0, 90.0, 4'b0100, "0 to 7, bit 2 first, skewed across an edge");
    sync_step(4'd8, 150.0, 90.0, 4'b1000, "7 to 8, bit 3 first, skewed across an edge");
    sync_step(4'd7, 150.0, 90.0, 4'b0111, "8 to 7, low bits first, skewed across an edge");
    sync_step(4'd12, 190.0, 95.0, 4'b0100, "7 to 12, bit 2 first, skewed across an edge");
    sync_step(4'd10, 150.0, 90.0, 4'b0010, "12 to 10, bit 1 first, skewed across an edge");
    regulate(1000, "back to 10 after the synchroniser steps");

    // raise, lower, a step each way, then lower and raise again before VOUT arrives
    level_change(4'd15, "raise 10 to 15");
    level_change(4'd10, "lower 15 to 10");
    level_change(4'd11, "raise 10 to 11");
    level_change(4'd10, "lower 11 to 10");
    level_change(4'd15, "raise 10 to 15 again");
    allowed_old = 4'd15;
    allowed_new = 4'd5;
    move_pins(4'd5, 4'hf, 20.0, 0.0);
    repeat (30) @(posedge clk);
    allowed_old = 4'd5;
    allowed_new = 4'd10;
    if (vout_mv < trip_mv(10.0) + 200.0)
      fail($sformatf("lower then raise: VOUT %0.0f mV already near 8.0 V", vout_mv));
    move_pins(4'd10, 4'hf, 20.0, 0.0);
    repeat (30) @(posedge clk);
    #1;
    if (dis !== 1'b1) fail("lower then raise: no discharge towards a code still below VOUT");
    regulate(400, "lower 15 to 5, then raise to 10 from above");
    loop_mode = 1'b0;
  endtask

  // Codes passed in the settle phase, held through the search and passed at the start of run
  task automatic level_at_power_up();
    int edges;
    level_pin = 4'd3;
    allowed_old = 4'd10;
    allowed_new = 4'd3;
    assert_reset();
    @(negedge clk);
    #(PERIOD_NS * 0.15);
    rstn = 1'b1;
    edge_count = 0;
    while (edge_count < 60) begin
      @(posedge clk);
      edge_count++;
      #1;
      if (edge_count < 6 && level !== 4'd10)
        fail($sformatf("settle: level %0d before the pins were seen twice", level));
      if (edge_count >= 6 && edge_count < 46 && level !== 4'd3)
        fail($sformatf("settle and search: level %0d, not 3", level));
      if (edge_count >= 46 && level !== 4'd12)
        fail($sformatf("run: level %0d, not 12", level));
      if (dis !== 1'b0) fail($sformatf("dis high at edge %0d of a power-up", edge_count));
      // a new code during the search waits for run
      if (edge_count == 36) begin
        allowed_old = 4'd3;
        allowed_new = 4'd12;
        level_pin = 4'd12;
      end
    end
    level_pin = 4'd10;
    allowed_old = 4'd12;
    allowed_new = 4'd10;
    repeat (6) @(posedge clk);
    #1;
    if (level !== 4'd10) fail($sformatf("run: level %0d after the pins went back to 10", level));
    allowed_old = 4'd10;
    $display("level at power-up: 3 in settle, 12 held through the search, passed at edge 46");
  endtask

  // Reset in the middle of run must act at once
  task automatic reset_in_run();
    @(posedge clk);
    #(PERIOD_NS * 0.6);
    rstn = 1'b0;
    #1;
    expect_outputs(5'd0, 1'b1, 1'b1, 1'b0, 1'b0, "reset in run");
    @(negedge clk);
    rstn = 1'b1;
    // No output may move before the synchroniser releases the core
    repeat (2) begin
      @(posedge clk);
      #1;
      expect_outputs(5'd0, 1'b1, 1'b1, 1'b0, 1'b0, "synchroniser after reset in run");
    end
  endtask

  initial begin
    // Outputs are unknown until the first reset, as on silicon
    #(PERIOD_NS * 0.4);
    rstn = 1'b0;
    #1;
    watching = 1'b1;
    if (!outputs_known()) begin
      unknown_outputs++;
      $display("UNKNOWN right after the first reset");
    end

    power_up(0.0, 1.2, 5'd16, "zero offset");
    power_up(5.0, 1.2, 5'd11, "offset +5.0");
    power_up(-7.3, 1.2, 5'd22, "offset -7.3");
    power_up(3.7, 1.2, 5'd12, "offset +3.7");
    power_up(0.5, 1.2, 5'd15, "offset +0.5");
    power_up(-0.5, 1.2, 5'd16, "offset -0.5");
    power_up(10.0, 1.45, 5'd9, "offset +10.0, wide LSB");
    power_up(19.1, 1.2, 5'd0, "offset +19.1");
    power_up(30.0, 1.2, 5'd0, "offset +30.0, beyond range");
    power_up(-18.1, 1.2, 5'd31, "offset -18.1");
    power_up(-30.0, 1.2, 5'd31, "offset -30.0, beyond range");
    reset_in_run();
    power_up(-2.9, 1.1, 5'd18, "offset -2.9 after reset in run");
    level_at_power_up();
    level_run();
    reset_in_run();
    power_up(1.3, 1.2, 5'd14, "offset +1.3 after the level tests");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    // $stop rather than $fatal: signoff takes an error exit for a bench that could not run,
    // and the counts above fail its rows. Run by hand with vvp -N, which exits 1 here.
    if (failures != 0 || unknown_outputs != 0) begin
      $display("lakhv_ctrl bench failed");
      $stop;
    end
    $finish;
  end

endmodule
