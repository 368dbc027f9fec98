// ============================================================================
// cruvet_ctrl_cosim.sv  Controller wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ns / 1ns

// d_cosim gives the first node of each bracket to the most significant bit,
// so both vectors are listed here in the order of the deck's node lists.
module cruvet_ctrl_cosim (
  input  wire [5:0]  digital_in,
  output wire [12:0] digital_out
);

  cruvet_ctrl controller (
    .clk     (digital_in[5]),
    .rst_n   (digital_in[4]),
    .en      (digital_in[3]),
    .cds     (digital_in[2]),
    .hi      (digital_in[1]),
    .lo      (digital_in[0]),
    .rst     (digital_out[12]),
    .wide    (digital_out[11]),
    .trk     (digital_out[10]),
    .strb    (digital_out[9]),
    .pd      (digital_out[8]),
    .range   (digital_out[7:5]),
    .valid   (digital_out[4]),
    .zero    (digital_out[3]),
    .hold    (digital_out[2]),
    .over    (digital_out[1]),
    .settled (digital_out[0])
  );

endmodule
