// vt_seq reset test

`timescale 1ns / 1ps

module tb_vt_seq_reset;

  logic       clk = 1'b0, pd = 1'b0;
  logic [3:0] trim = 4'd8, q = 4'b0101;
  logic       dis, rst, pre, vct, az, shr, rsti, amp, rep, sin, cmp;
  logic [3:0] code;
  logic       valid;

  vt_seq dut (.clk, .pd, .trim, .q, .dis, .rst, .pre, .vct, .az, .shr, .rsti,
              .amp, .rep, .sin, .cmp, .code, .valid);

  int unknown = 0, checks = 0;
  logic [16:0] outs;
  assign outs = {dis, rst, pre, vct, az, shr, rsti, amp, rep, sin, cmp, code, valid};

  // count the output bits that are X or Z
  task automatic look(input string where);
    int n = 0;
    for (int i = 0; i < 17; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) n++;
    if (n > 0) $display("FAIL %s: %0d outputs unknown (%b)", where, n, outs);
    unknown += n;
    checks++;
  endtask

  initial begin
    // Raise pd with the clock stopped, as at power-up. Every flop is X before.
    #10 pd = 1'b1;
    #5 look("5 ns after pd rose, clock stopped");

    // clock under pd
    repeat (4) begin
      #500 clk = 1'b1;
      #500 clk = 1'b0;
      look("clock running in pd");
    end

    // release pd, then wake and one frame and a half
    pd = 1'b0;
    repeat (320) begin
      #500 clk = 1'b1;
      #250 look("running after pd");
      #250 clk = 1'b0;
    end

    $display("unknown_outputs = %0d", unknown);
    $display("%0d checks", checks);
  end

endmodule
