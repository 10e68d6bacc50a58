// Self-checking testbench of lakhv_ctrl around a behavioural comparator
`timescale 1ns / 1ps

module lakhv_ctrl_tb;

  localparam real PERIOD_NS = 200.0;
  localparam real CMP_DELAY_NS = 30.0;

  logic       clk = 1'b0;
  logic       rstn = 1'b1;
  logic       cmp = 1'b0;
  logic [4:0] trim;
  logic       cal, rst, pen, ready;

  lakhv_ctrl dut (
    .clk(clk), .rstn(rstn), .cmp(cmp),
    .trim(trim), .cal(cal), .rst(rst), .pen(pen), .ready(ready)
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
    return (^{trim, cal, rst, pen, ready}) !== 1'bx;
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
      $display("UNKNOWN at %0t ns: trim=%b cal=%b rst=%b pen=%b ready=%b",
               $time, trim, cal, rst, pen, ready);
    end
  end

  task automatic expect_outputs(input logic [4:0] want_trim, input logic want_cal,
                                input logic want_rst, input logic want_pen,
                                input logic want_ready, input string where);
    if (trim !== want_trim || cal !== want_cal || rst !== want_rst ||
        pen !== want_pen || ready !== want_ready)
      fail($sformatf("%s: trim=%b cal=%b rst=%b pen=%b ready=%b, expected %b %b %b %b %b",
                     where, trim, cal, rst, pen, ready,
                     want_trim, want_cal, want_rst, want_pen, want_ready));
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
