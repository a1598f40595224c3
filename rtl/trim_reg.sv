// ----------------------------------------------------------------------------
// trim_reg.sv    Serial trim register of the feedthrough DAC
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_reg (
  input  logic       trim_rstn,
  input  logic       por_n,
  input  logic       trim_senb,
  input  logic       trim_sclk,
  input  logic       trim_sdi,
  output logic [4:0] en_ip,
  output logic [4:0] en_in,
  output logic [4:0] en_qp,
  output logic [4:0] en_qn
);

  localparam int FRAME_BITS = 12;
  localparam int OVERFLOW   = FRAME_BITS + 1;

  logic                  reset_n;
  logic [FRAME_BITS-1:0] shift;
  logic [3:0]            count;
  logic                  frame_ended;
  logic                  frame_seen;
  logic                  restart;
  logic                  complete;

  assign reset_n = trim_rstn & por_n;

  // ---- shift and bit count, trim_sclk domain --------------------------------

  // The count restarts on the first trim_sclk edge of a frame rather than on
  // the rising edge of trim_senb, so it never changes while the code register
  // samples it. frame_ended differs from frame_seen from the end of one frame
  // until the first bit of the next.
  assign restart = frame_ended ^ frame_seen;

  always_ff @(posedge trim_sclk or negedge reset_n) begin
    if (!reset_n) begin
      shift      <= '0;
      count      <= '0;
      frame_seen <= 1'b0;
    end else if (!trim_senb) begin
      shift      <= {shift[FRAME_BITS-2:0], trim_sdi};
      frame_seen <= frame_ended;
      if (restart)
        count <= 4'd1;
      else if (count != OVERFLOW[3:0])
        count <= count + 4'd1;
    end
  end

  // ---- code register, trim_senb domain --------------------------------------

  // A frame with no trim_sclk edge finds the count and shift of the frame
  // before, so it can only copy the code already held.
  assign complete = count == FRAME_BITS[3:0];

  always_ff @(posedge trim_senb or negedge reset_n) begin
    if (!reset_n) begin
      frame_ended <= 1'b0;
      en_ip       <= '0;
      en_in       <= '0;
      en_qp       <= '0;
      en_qn       <= '0;
    end else begin
      frame_ended <= !frame_seen;
      if (complete) begin
        en_ip <= shift[11] ? 5'd0 : shift[10:6];
        en_in <= shift[11] ? shift[10:6] : 5'd0;
        en_qp <= shift[5]  ? 5'd0 : shift[4:0];
        en_qn <= shift[5]  ? shift[4:0] : 5'd0;
      end
    end
  end

endmodule
