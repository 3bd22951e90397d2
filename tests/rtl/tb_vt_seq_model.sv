// vt_seq around the real-number model

`timescale 1ns / 1ps

module tb_vt_seq_model;

  `include "model_params_typical.svh"

  localparam realtime HALF = 500;

  logic       clk = 1'b0, pd = 1'b1;
  logic [3:0] trim = 4'd8;
  logic [3:0] q, code;
  logic       valid;
  logic       dis, rst, pre, vct, az, shr, rsti, amp, rep, sin, cmp;
  real        c_t = 0.0, c_x;

  assign c_x = C_LINE + c_t;

  vt_seq seq (.clk, .pd, .mode(1'b0), .trim, .q, .flag(1'b0), .dis, .rst, .pre,
              .vct, .az, .shr, .rsti, .amp, .rep, .sin, .cmp, .tmr(), .code, .valid);

  vastouch_model #(
      .VDDA(VDDA), .C_S(C_S), .C_E(C_E), .C_SR(C_SR), .C_REF(C_REF),
      .C_G(C_G), .C_GR(C_GR), .K(K), .D(D), .BETA(BETA), .N(N), .C_INT(C_INT),
      .R0(R0), .R1(R1), .R2(R2), .R3(R3),
      .OFFSET0(OFFSET0), .OFFSET1(OFFSET1), .OFFSET2(OFFSET2), .OFFSET3(OFFSET3),
      .KICK(KICK)
  ) analog (.dis, .rst, .pre, .vct, .az, .shr, .rsti, .amp, .rep, .sin, .cmp,
            .c_x, .q);

  always #HALF clk = !clk;

  int failures = 0, checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20) $display("FAIL t=%0t ns C_t=%0.1f pF trim=%0d: %s",
                                   $time, c_t * 1e12, trim, what);
    end
  endtask

  // thermometer code for C_t, boundaries 0.5, 1.5, 2.5 and 4 pF
  function automatic logic [3:0] want(input real ct_pf);
    return {ct_pf < 4.0, ct_pf < 2.5, ct_pf < 1.5, ct_pf < 0.5};
  endfunction

  // Code and valid hold 1111 and 0 from pd until frame 2's result, which the
  // sequencer registers at the end of clock 195 of frame 2.
  task automatic wake_and_check(input real ct_pf);
    c_t = ct_pf * 1e-12;
    @(negedge clk) pd = 1'b0;
    repeat (2) begin
      @(posedge dis);
      #1 check(code === 4'b1111 && valid === 1'b0,
               $sformatf("code %b valid %b before frame 2's result", code, valid));
    end
    repeat (3) begin
      @(posedge dis);
      #1 check(code === want(ct_pf) && valid === 1'b1,
               $sformatf("code %b valid %b, want %b 1", code, valid, want(ct_pf)));
      check(q === want(ct_pf), $sformatf("comparators %b, want %b", q, want(ct_pf)));
    end
  endtask

  // pd in the middle of a frame, with the clock running
  task automatic pd_now();
    @(posedge amp);
    #200 pd = 1'b1;
    #5 check(code === 4'b1111 && valid === 1'b0,
             $sformatf("code %b valid %b 5 ns after pd", code, valid));
    repeat (3) @(posedge clk);
  endtask

  real cts[5] = '{0.0, 1.0, 2.0, 3.0, 5.0};
  int trims[3] = '{7, 8, 9};

  initial begin
    #2000;
    foreach (cts[i]) begin
      wake_and_check(cts[i]);
      pd_now();
    end

    // trim changed between frames, pd low
    c_t = 2.0e-12;
    @(negedge clk) pd = 1'b0;
    repeat (2) @(posedge dis);
    foreach (trims[k]) begin
      @(posedge dis);
      trim = 4'(trims[k]);
      repeat (2) begin
        @(posedge dis);
        #1 check(code === want(2.0), $sformatf("code %b at trim %0d", code, trim));
      end
    end

    $display("failures = %0d", failures);
    $display("%0d checks", checks);
    $finish(0);
  end

endmodule
