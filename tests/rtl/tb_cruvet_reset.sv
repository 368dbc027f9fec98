// ============================================================================
// tb_cruvet_reset.sv  Unknown outputs of the controller around rst_n
// ============================================================================

`timescale 1ns / 1ps

module tb_cruvet_reset;

  // ==========================================================================
  // Constants
  // ==========================================================================

  localparam real PERIOD = 1000.0;
  localparam int  AFTER  = 40;       // cycles counted after rst_n rises
  localparam real SETTLE = 50.0;     // ns for the asynchronous reset to act

  // ==========================================================================
  // Clock and devices
  // ==========================================================================

  // Two controllers from power-up: one held in reset from time 0, one run
  // first with rst_n high and x on hi and lo.
  logic clk = 1'b0;

  always #(PERIOD / 2) clk = ~clk;

  logic       rst_n   [2];
  logic       en      [2];
  logic       cds     [2];
  logic       x_flags [2];
  real        current [2];
  wire [12:0] outputs [2];

  for (genvar d = 0; d < 2; d++) begin : device
    logic rst, wide, trk, strb, pd, hi, lo, hi_model, lo_model;
    logic [2:0] range;
    logic valid, zero, hold, over, settled;
    real  out, vheld, vcm;

    assign hi = x_flags[d] ? 1'bx : hi_model;
    assign lo = x_flags[d] ? 1'bx : lo_model;

    cruvet_ctrl controller (
      .clk, .rst_n(rst_n[d]), .en(en[d]), .cds(cds[d]), .hi, .lo,
      .rst, .wide, .trk, .strb, .pd,
      .range, .valid, .zero, .hold, .over, .settled
    );

    cruvet_model analog (
      .current(current[d]), .rst, .wide, .trk, .strb, .pd,
      .hi(hi_model), .lo(lo_model), .out, .vheld, .vcm
    );

    assign outputs[d] = {rst, wide, trk, strb, pd, range, valid, zero, hold, over, settled};
  end

  // ==========================================================================
  // Count of unknown output bits
  // ==========================================================================

  int  unknowns = 0;
  int  samples  = 0;
  bit  counting [2];
  int  shown    = 0;

  function automatic string output_name(input int b);
    case (b)
      0:       return "settled";
      1:       return "over";
      2:       return "hold";
      3:       return "zero";
      4:       return "valid";
      5:       return "range[0]";
      6:       return "range[1]";
      7:       return "range[2]";
      8:       return "pd";
      9:       return "strb";
      10:      return "trk";
      11:      return "wide";
      default: return "rst";
    endcase
  endfunction

  task automatic count_unknowns(input int d);
    logic [12:0] word;
    word = d == 0 ? outputs[0] : outputs[1];
    samples++;
    for (int b = 0; b < 13; b++)
      if ($isunknown(word[b])) begin
        unknowns++;
        if (shown < 20) begin
          shown++;
          $display("reset: %s of device %0d unknown at %0.3f us", output_name(b), d, $realtime / 1000.0);
        end
      end
  endtask

  // both clock phases, after the netlist's unit delays have settled
  always @(clk) begin
    #(PERIOD / 4);
    for (int d = 0; d < 2; d++)
      if (counting[d])
        count_unknowns(d);
  end

  // ==========================================================================
  // Stimulus
  // ==========================================================================

  integer seed = 7;

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #300;
  endtask

  // rst_n low for width cycles, counted from SETTLE after it falls until
  // AFTER cycles after it rises. en rises wake cycles after rst_n if wake is
  // not negative.
  task automatic reset_device(input int d, input int width, input int wake);
    rst_n[d] = 1'b0;
    #(SETTLE);
    counting[d] = 1'b1;
    count_unknowns(d);
    cycles(width);
    rst_n[d] = 1'b1;
    x_flags[d] = 1'b0;
    if (wake >= 0) begin
      cycles(wake);
      en[d] = 1'b1;
    end
    cycles(AFTER - (wake > 0 ? wake : 0));
    counting[d] = 1'b0;
  endtask

  function automatic logic rst_of(input int d);
    return d == 0 ? device[0].rst : device[1].rst;
  endfunction

  // rising edges until device d's next release, at most limit
  task automatic wait_release(input int d, input int limit);
    int waited;
    waited = 0;
    while (rst_of(d) !== 1'b1 && waited < limit) begin
      @(posedge clk);
      #300;
      waited++;
    end
    while (rst_of(d) !== 1'b0 && waited < limit) begin
      @(posedge clk);
      #300;
      waited++;
    end
  endtask

  initial begin
    int first_cycles;
    if ($value$plusargs("reset_seed=%d", seed))
      ;
    first_cycles = 3 + $unsigned($random(seed)) % 8;

    // Inputs start after every process is waiting, so that the netlist's
    // and the RTL's flops alike see rst_n fall at time 0.
    #0;

    for (int d = 0; d < 2; d++) begin
      en[d]       = 1'b1;
      cds[d]      = 1'b1;
      current[d]  = d == 0 ? 250e-9 : -40e-9;
      counting[d] = 1'b0;
    end

    // power-up: device 0 in reset from time 0, device 1 free with x flags
    rst_n[0]   = 1'b0;
    x_flags[0] = 1'b1;
    rst_n[1]   = 1'b1;
    x_flags[1] = 1'b1;
    en[1]      = $random(seed) & 1;
    cds[1]     = $random(seed) & 1;
    fork
      reset_device(0, 3, -1);
      begin
        cycles(first_cycles);
        en[1] = 1'b1;
        reset_device(1, 2, -1);
      end
    join

    // during a frame, k = 2 after a release
    for (int d = 0; d < 2; d++) begin
      wait_release(d, 200);
      cycles(2);
      x_flags[d] = 1'b1;
      reset_device(d, 1, -1);
    end

    // during a sleep, in the powered wait and in the power-down
    for (int d = 0; d < 2; d++) begin
      en[d] = 1'b0;
      cycles(30);
      x_flags[d] = 1'b1;
      reset_device(d, 2, -1);
      cycles(150);
      x_flags[d] = 1'b1;
      reset_device(d, 1, 10);
      cycles(60);
    end

    $display("reset: %0d samples of 13 outputs, first reset of device 1 after %0d cycles",
             samples, first_cycles);
    $display("reset: %0d unknown outputs", unknowns);
    $finish;
  end

endmodule
