// ----------------------------------------------------------------------------
// trim_reg_tb.sv    Self-checking Icarus testbench of trim_reg
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_reg_tb;

  localparam int OUTPUTS       = 20;
  localparam int RANDOM_FRAMES = 400;
  localparam int SEED          = 1;

  logic       trim_rstn;
  logic       por_n;
  logic       trim_senb;
  logic       trim_sclk;
  logic       trim_sdi;
  logic [4:0] en_ip;
  logic [4:0] en_in;
  logic [4:0] en_qp;
  logic [4:0] en_qn;

  trim_reg dut (.*);

  // ---- reference model and counters -----------------------------------------

  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] expected;
  int                 seed;
  int                 failures;
  int                 unknown_outputs;
  int                 checks;
  int                 frames;

  assign outputs = {en_qn, en_qp, en_in, en_ip};

  function automatic logic [OUTPUTS-1:0] decode(input logic [11:0] code);
    logic [4:0] i_mag;
    logic [4:0] q_mag;
    i_mag = code[10:6];
    q_mag = code[4:0];
    return {code[5]  ? q_mag : 5'd0,
            code[5]  ? 5'd0  : q_mag,
            code[11] ? i_mag : 5'd0,
            code[11] ? 5'd0  : i_mag};
  endfunction

  function automatic int pick(input int low, input int high);
    int draw;
    draw = $random(seed);
    if (draw < 0)
      draw = -draw;
    return low + draw % (high - low + 1);
  endfunction

  // Each differing output counts once, and x or z never equals the model.
  task automatic check(input string where);
    int differ;
    differ = 0;
    for (int k = 0; k < OUTPUTS; k++)
      if (outputs[k] !== expected[k])
        differ++;
    if (differ > 0)
      $display("fail: %0s at %0t ns: outputs %b, model %b", where, $time, outputs, expected);
    failures += differ;
    checks++;
  endtask

  function automatic int unknown_count();
    int unknown;
    unknown = 0;
    for (int k = 0; k < OUTPUTS; k++)
      if ($isunknown(outputs[k]))
        unknown++;
    return unknown;
  endfunction

  task automatic check_known(input string where);
    int unknown;
    unknown = unknown_count();
    if (unknown > 0)
      $display("fail: %0s at %0t ns: %0d outputs unknown, %b", where, $time, unknown, outputs);
    unknown_outputs += unknown;
  endtask

  // ---- host ----------------------------------------------------------------

  // One frame of nbits, most significant bit first. A stopped host runs
  // trim_sclk only inside the frame. A free-running host keeps it going
  // before and after, with noise on trim_sdi, and raises trim_senb between
  // a falling and the next rising edge, 100 ns at least after the last
  // rising edge of the frame. reset_after > 0 pulses the reset named by
  // use_por after that many bits.
  task automatic send_frame(input logic [31:0] bits, input int nbits,
                            input int period, input bit free_running,
                            input int gap, input int reset_after,
                            input bit use_por);
    logic [11:0] received;
    int          count;
    int          half;

    half     = period / 2;
    received = '0;
    count    = 0;

    if (free_running)
      repeat (2) begin
        trim_sdi  = pick(0, 1);
        #(half) trim_sclk = 1'b1;
        #(half) trim_sclk = 1'b0;
      end

    trim_senb = 1'b0;
    for (int bit_index = nbits - 1; bit_index >= 0; bit_index--) begin
      trim_sdi = bits[bit_index];
      #(half) trim_sclk = 1'b1;
      received = {received[10:0], bits[bit_index]};
      count++;
      #5 check("inside a frame");
      #(half - 5) trim_sclk = 1'b0;

      if (count == reset_after) begin
        #20;
        if (use_por)
          por_n = 1'b0;
        else
          trim_rstn = 1'b0;
        expected = '0;
        count    = 0;
        #100 check("reset inside a frame");
        if (use_por)
          por_n = 1'b1;
        else
          trim_rstn = 1'b1;
        #100;
      end
    end

    if (free_running) begin
      #(half / 2) trim_senb = 1'b1;
      if (count == 12)
        expected = decode(received);
      #5 check("after the copy, clock running");
      #(half - half / 2 - 5) trim_sclk = 1'b1;
      repeat (3) begin
        trim_sdi = pick(0, 1);
        #(half) trim_sclk = 1'b0;
        #(half) trim_sclk = 1'b1;
      end
      #(half) trim_sclk = 1'b0;
    end else begin
      if (gap < half)
        gap = half;
      if (nbits == 0)
        #(gap);
      else
        #(gap - half);
      trim_senb = 1'b1;
      if (count == 12)
        expected = decode(received);
      #10 check("after the copy, clock stopped");
      #(gap);
    end

    check("between frames");
    frames++;
  endtask

  task automatic pulse_reset(input bit use_por);
    if (use_por)
      por_n = 1'b0;
    else
      trim_rstn = 1'b0;
    expected = '0;
    #100 check("in reset");
    check_known("in reset");
    if (use_por)
      por_n = 1'b1;
    else
      trim_rstn = 1'b1;
    #100 check("after reset");
    check_known("after reset");
  endtask

  // The reset is released while every other input is unknown, then the
  // inputs come back to idle. Only the reset values may show.
  task automatic release_with_unknown_inputs(input bit use_por);
    if (use_por)
      por_n = 1'b0;
    else
      trim_rstn = 1'b0;
    expected  = '0;
    #50;
    trim_senb = 1'bx;
    trim_sclk = 1'bx;
    trim_sdi  = 1'bx;
    #100;
    if (use_por)
      por_n = 1'b1;
    else
      trim_rstn = 1'b1;
    #100 check_known("reset released, inputs unknown");
    check("reset released, inputs unknown");
    trim_sclk = 1'b0;
    trim_sdi  = 1'b0;
    trim_senb = 1'b1;
    #100 check_known("inputs back to idle");
    check("inputs back to idle");
  endtask

  // ---- sequence ------------------------------------------------------------

  initial begin
    logic [11:0] code;
    int          extra;
    int          nbits;
    int          period;
    bit          free_running;
    int          unknown_at_start;

    seed            = SEED;
    failures        = 0;
    unknown_outputs = 0;
    checks          = 0;
    frames          = 0;

    // Flip-flops wake unknown with no reset, and the bench must see it.
    trim_rstn = 1'b1;
    por_n     = 1'b1;
    trim_senb = 1'b1;
    trim_sclk = 1'b0;
    trim_sdi  = 1'b0;
    expected  = '0;
    #50 unknown_at_start = unknown_count();
    $display("unknown outputs before the first reset: %0d", unknown_at_start);
    if (unknown_at_start != OUTPUTS) begin
      $display("fail: %0d of %0d outputs unknown before the first reset",
               unknown_at_start, OUTPUTS);
      failures += OUTPUTS - unknown_at_start;
    end

    // power-on reset, host reset held high
    pulse_reset(1'b1);

    // directed frames
    send_frame(16'h0000, 12, 100, 1'b0, 100, 0, 1'b0);
    send_frame(16'h01f, 12, 100, 1'b0, 100, 0, 1'b0);
    send_frame(16'h81f, 12, 100, 1'b0, 100, 0, 1'b0);
    send_frame(16'h7c0, 12, 100, 1'b0, 100, 0, 1'b0);
    send_frame(16'hfff, 12, 100, 1'b0, 100, 0, 1'b0);
    send_frame(16'h555, 12, 100, 1'b0, 100, 0, 1'b0);
    send_frame(16'haaa, 12, 100, 1'b0, 100, 0, 1'b0);
    send_frame(16'h3a5, 12, 250, 1'b1, 0, 0, 1'b0);
    send_frame(16'h821, 12, 100, 1'b0, 300, 0, 1'b0);

    // wrong lengths, each after a known frame
    send_frame(16'h4c3, 12, 100, 1'b0, 100, 0, 1'b0);
    send_frame(16'h7ff, 11, 100, 1'b0, 100, 0, 1'b0);
    send_frame(16'h1abc, 13, 100, 1'b0, 100, 0, 1'b0);
    send_frame(16'h0000, 0, 100, 1'b0, 100, 0, 1'b0);
    send_frame(16'h0000, 0, 100, 1'b0, 100, 0, 1'b0);
    send_frame(16'h0001, 1, 100, 1'b0, 100, 0, 1'b0);
    send_frame(16'hffff, 16, 100, 1'b0, 100, 0, 1'b0);
    send_frame(16'h2d2, 11, 300, 1'b1, 0, 0, 1'b0);
    send_frame(16'h12d2, 13, 300, 1'b1, 0, 0, 1'b0);
    send_frame(16'h0000, 0, 300, 1'b1, 0, 0, 1'b0);
    send_frame(16'h9e7, 12, 100, 1'b0, 100, 0, 1'b0);

    // reset and power-on reset inside a frame
    send_frame(16'h5a5, 12, 100, 1'b0, 100, 0, 1'b0);
    send_frame(16'h3c3, 12, 100, 1'b0, 100, 5, 1'b0);
    send_frame(16'h5a5, 12, 100, 1'b0, 100, 0, 1'b0);
    send_frame(16'h3c3, 12, 100, 1'b0, 100, 11, 1'b1);
    send_frame(16'h5a5, 12, 100, 1'b0, 100, 0, 1'b0);
    send_frame(32'hfff3c3, 24, 100, 1'b0, 100, 12, 1'b0);
    send_frame(16'h5a5, 12, 100, 1'b0, 100, 0, 1'b0);
    pulse_reset(1'b1);
    send_frame(16'h0000, 0, 100, 1'b0, 100, 0, 1'b0);
    send_frame(16'h6b6, 12, 100, 1'b0, 100, 0, 1'b0);
    pulse_reset(1'b0);

    // reset released with unknown inputs
    send_frame(16'h7e7, 12, 100, 1'b0, 100, 0, 1'b0);
    release_with_unknown_inputs(1'b0);
    send_frame(16'h7e7, 12, 100, 1'b0, 100, 0, 1'b0);
    release_with_unknown_inputs(1'b1);
    send_frame(16'h18c, 12, 100, 1'b0, 100, 0, 1'b0);

    // random frames, mostly twelve bits, now and then a reset
    repeat (RANDOM_FRAMES) begin
      code         = pick(0, 4095);
      extra        = pick(0, 15);
      nbits        = pick(0, 3) != 0 ? 12 : pick(0, 16);
      free_running = pick(0, 2) == 0;
      period       = 2 * (free_running ? pick(125, 200) : pick(50, 200));
      send_frame({extra[3:0], code}, nbits, period, free_running, pick(100, 300),
                 pick(0, 19) == 0 ? pick(1, 11) : 0, pick(0, 1));
    end

    $display("%0d frames, %0d checks", frames, checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("bench complete");
    $finish;
  end

endmodule
