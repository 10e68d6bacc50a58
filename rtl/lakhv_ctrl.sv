// Start-up controller of the Lakhv supply. After power-on reset it lets the analog blocks
// settle for 32 cycles with the comparator inputs shorted to VREF, then finds the comparator
// trim by a 5-bit binary search at two cycles a bit, joins the comparator to TAP for 2 cycles
// while the divider is still held at 0 V, and finally releases the divider and then the pump.
// READY rises at the first "above" decision in run and stays until the next reset.
`timescale 1ns / 1ps

module lakhv_ctrl (
  input  logic       clk,
  input  logic       rstn,
  input  logic       cmp,
  output logic [4:0] trim,
  output logic       cal,
  output logic       rst,
  output logic       pen,
  output logic       ready
);

  // Cycle numbers after the core leaves reset
  localparam int SETTLE_CYCLES  = 32;
  localparam int BIT_CYCLES     = 2;
  localparam int CONNECT_CYCLES = 2;
  localparam int SEARCH_START   = SETTLE_CYCLES - 1;
  localparam int CONNECT_START  = SEARCH_START + 5 * BIT_CYCLES;
  localparam int RUN_START      = CONNECT_START + CONNECT_CYCLES;
  localparam int LAST_CYCLE     = RUN_START + 1;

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
      cal   <= 1'b1;
      rst   <= 1'b1;
      ready <= 1'b0;
    end else begin
      if (cycle == 6'(CONNECT_START)) cal <= 1'b0;
      if (cycle == 6'(RUN_START))     rst <= 1'b0;
      if (cycle == 6'(LAST_CYCLE) && cmp) ready <= 1'b1;
    end
  end

  // PEN follows RST half a period later, on the falling edge. The clock driver's latch on
  // PEN closes just after every rising edge, so PEN must change half a period away from it.
  always_ff @(negedge clk or negedge core_rstn) begin
    if (!core_rstn) pen <= 1'b0;
    else            pen <= !rst;
  end

endmodule
