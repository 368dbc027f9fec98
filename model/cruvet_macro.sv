// ============================================================================
// cruvet_macro.sv  Controller and real-number analog model
// ============================================================================

`timescale 1ns / 1ps

module cruvet_macro #(
  parameter int BACKOFF = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cds,
  input  real        current,

  output logic [2:0] range,
  output logic       valid,
  output logic       zero,
  output logic       hold,
  output logic       over,
  output logic       settled,
  output real        vheld,
  output real        vcm,
  output real        out
);

  logic rst, wide, trk, strb, pd;
  logic hi, lo;

  cruvet_ctrl #(.BACKOFF(BACKOFF)) controller (
    .clk, .rst_n, .en, .cds, .hi, .lo,
    .rst, .wide, .trk, .strb, .pd,
    .range, .valid, .zero, .hold, .over, .settled
  );

  cruvet_model analog (
    .current, .rst, .wide, .trk, .strb, .pd,
    .hi, .lo, .out, .vheld, .vcm
  );

endmodule
