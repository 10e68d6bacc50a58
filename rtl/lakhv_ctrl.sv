// Start-up controller of the Lakhv supply. After power-on reset it lets the analog blocks
// settle for 32 cycles with the comparator inputs shorted to VREF, then finds the comparator
// trim by a 5-bit binary search at two cycles a bit, joins the comparator to TAP for 2 cycles
// while the divider is still held at 0 V, and finally releases the divider and then the pump.
// The LEVEL pins are synchronised and a new code is passed to the level block once two samples
// agree, in the settle phase and in run but not during the search. In run, READY and the discharge
// enable follow the comparator once REF has settled after each new code.
`timescale 1ns / 1ps

module lakhv_ctrl (
  input  logic       clk,
  input  logic       rstn,
  input  logic       cmp,
  input  logic [3:0] level_pin,
  output logic [4:0] trim,
  output logic       cal,
  output logic       rst,
  output logic       pen,
  output logic       ready,
  output logic [3:0] level,
  output logic       dis
);

  // Cycle numbers after the core leaves reset
  localparam int SETTLE_CYCLES  = 32;
  localparam int BIT_CYCLES     = 2;
  localparam int CONNECT_CYCLES = 2;
  localparam int SEARCH_START   = SETTLE_CYCLES - 1;
  localparam int CONNECT_START  = SEARCH_START + 5 * BIT_CYCLES;
  localparam int RUN_START      = CONNECT_START + CONNECT_CYCLES;
  localparam int LAST_CYCLE     = RUN_START + 1;

  // REF takes about 3 us to settle after a new code (2.8 us to 1 mV at ss_hot), so the
  // level logic ignores the comparator for 16 cycles after every pass.
  localparam int BLANK_CYCLES   = 16;
  localparam logic [3:0] DEFAULT_LEVEL = 4'd10;

  // Reset synchroniser: asserts at once, releases on the second rising edge
  logic [1:0] release_sync;
  logic       core_rstn;

  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) release_sync <= 2'b00;
    else       release_sync <= {release_sync[0], 1'b1};
  end

  assign core_rstn = release_sync[1];

  // One counter runs the whole sequence and stops in run
  logic [5:0] cycle;

  always_ff @(posedge clk or negedge core_rstn) begin
    if (!core_rstn)                  cycle <= '0;
    else if (cycle != 6'(LAST_CYCLE)) cycle <= cycle + 6'd1;
  end

  // Search: bit i is set two cycles after bit i + 1, and two cycles later it is cleared
  // if the decision then read says the trip point is still too low (cmp = 1)
  for (genvar i = 0; i < 5; i++) begin : search
    localparam int SET_CYCLE = SEARCH_START + (4 - i) * BIT_CYCLES;

    always_ff @(posedge clk or negedge core_rstn) begin
      if (!core_rstn)                                      trim[i] <= 1'b0;
      else if (cycle == 6'(SET_CYCLE))                     trim[i] <= 1'b1;
      else if (cycle == 6'(SET_CYCLE + BIT_CYCLES) && cmp) trim[i] <= 1'b0;
    end
  end

  // Phase outputs, registered so that the analog side sees no glitch
  always_ff @(posedge clk or negedge core_rstn) begin
    if (!core_rstn) begin
      cal <= 1'b1;
      rst <= 1'b1;
    end else begin
      if (cycle == 6'(CONNECT_START)) cal <= 1'b0;
      if (cycle == 6'(RUN_START))     rst <= 1'b0;
    end
  end

  // Level pins: two flops against metastability, then the previous sample. Every stage resets
  // to the default level so that nothing is passed before the pins have been seen.
  logic [3:0] level_meta, level_sample, level_previous;

  always_ff @(posedge clk or negedge core_rstn) begin
    if (!core_rstn) begin
      level_meta     <= DEFAULT_LEVEL;
      level_sample   <= DEFAULT_LEVEL;
      level_previous <= DEFAULT_LEVEL;
    end else begin
      level_meta     <= level_pin;
      level_sample   <= level_meta;
      level_previous <= level_sample;
    end
  end

  // A code is passed once two samples agree, except from the start of the search to the start
  // of run, so that the trim is found at the tap that run will use
  logic in_run, pass_open, pass;

  assign in_run    = cycle == 6'(LAST_CYCLE);
  assign pass_open = cycle < 6'(SEARCH_START) || cycle >= 6'(RUN_START);
  assign pass      = pass_open && level_sample == level_previous && level_sample != level;

  always_ff @(posedge clk or negedge core_rstn) begin
    if (!core_rstn) level <= DEFAULT_LEVEL;
    else if (pass)  level <= level_sample;
  end

  // Blank after every pass
  logic [4:0] blank;
  logic       settled;

  always_ff @(posedge clk or negedge core_rstn) begin
    if (!core_rstn)        blank <= '0;
    else if (pass)         blank <= 5'(BLANK_CYCLES);
    else if (blank != '0)  blank <= blank - 5'd1;
  end

  assign settled = in_run && !pass && blank == '0;

  // READY rises at the first settled "above" after a "below", and falls with every new code.
  // The discharge is armed by every pass in run and drives only while settled decisions say
  // "above". It stays armed up to the fourth settled "below": after a lower the pump's stages
  // still hold the charge of the higher level, so its first restarts overshoot (to 8.27 V after
  // 9.0 to 8.0 V at ss_hot with no load), and without a load only the discharge brings VOUT
  // back. On a raise the first settled decisions are normally "below", so it never drives; a
  // one-code raise can be pumped within the blank, and then only its overshoot is discharged.
  localparam int DIS_BELOWS = 4;
  logic       below_seen, dis_armed;
  logic [1:0] belows;

  always_ff @(posedge clk or negedge core_rstn) begin
    if (!core_rstn) begin
      ready      <= 1'b0;
      below_seen <= 1'b0;
      dis_armed  <= 1'b0;
      belows     <= '0;
      dis        <= 1'b0;
    end else if (pass) begin
      ready      <= 1'b0;
      below_seen <= 1'b0;
      dis_armed  <= cycle >= 6'(RUN_START);
      belows     <= '0;
      dis        <= 1'b0;
    end else if (settled) begin
      if (!cmp) begin
        below_seen <= 1'b1;
        dis        <= 1'b0;
        if (dis_armed) begin
          belows <= belows + 2'd1;
          if (belows == 2'(DIS_BELOWS - 1)) dis_armed <= 1'b0;
        end
      end else begin
        if (below_seen && !dis_armed) ready <= 1'b1;
        dis <= dis_armed;
      end
    end
  end

  // PEN follows RST half a period later, on the falling edge. The clock driver's latch on
  // PEN closes just after every rising edge, so PEN must change half a period away from it.
  always_ff @(negedge clk or negedge core_rstn) begin
    if (!core_rstn) pen <= 1'b0;
    else            pen <= !rst;
  end

endmodule
