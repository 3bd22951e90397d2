// vastouch_model: real-number model of the analog path

`timescale 1ns / 1ps

module vastouch_model #(
    parameter real VDDA  = 3.3,
    // share capacitors and the IP's own load on the electrode (F)
    parameter real C_S   = 0.0,
    parameter real C_E   = 0.0,
    parameter real C_SR  = 0.0,
    parameter real C_REF = 0.0,
    // vt_gm's load on V_F and on V_R as sin closes
    parameter real C_G   = 0.0,
    parameter real C_GR  = 0.0,
    // M1 after auto-zero: I = BETA/2 * (K*dV + D)^2 (A/V^2, V)
    parameter real K     = 0.0,
    parameter real D     = 0.0,
    parameter real BETA  = 0.0,
    // replica units, integrator and ladder (cumulative to ground, Ohm)
    parameter real N     = 0.0,
    parameter real C_INT = 0.0,
    parameter real R0    = 0.0,
    parameter real R1    = 0.0,
    parameter real R2    = 0.0,
    parameter real R3    = 0.0,
    // comparators: input offset of each, and the kick common to all (V)
    parameter real OFFSET0 = 0.0,
    parameter real OFFSET1 = 0.0,
    parameter real OFFSET2 = 0.0,
    parameter real OFFSET3 = 0.0,
    parameter real KICK    = 0.0
) (
    input  logic       dis, rst, pre, vct, az, shr, rsti, amp, rep, sin, cmp,
    input  real        c_x,
    output logic [3:0] q
);

  real v_f, v_r;             // shared levels
  real dv, dv_r;             // steps on V_c and V_cr
  real i_m, i_r;             // M1 and replica drain currents
  real v_int;
  real t0, t1, t2, t3;       // ladder taps
  real t_start;
  logic stepped = 1'b0;      // V_c and V_cr carry the step

  function automatic real square_law(input real dv_in);
    real vov;
    vov = K * dv_in + D;
    return (vov > 0.0) ? BETA / 2.0 * vov * vov : 0.0;
  endfunction

  initial begin
    v_f = VDDA;
    v_r = 0.0;
    v_int = 0.0;
    t0 = 0.0;
    t1 = 0.0;
    t2 = 0.0;
    t3 = 0.0;
    i_m = 0.0;
    i_r = 0.0;
    q = 4'b1111;
  end

  // precharge and reset
  always @(posedge pre) v_f = VDDA;
  always @(posedge rst) v_r = 0.0;

  // charge share
  always @(posedge shr) begin
    v_f = C_S / (C_S + c_x + C_E) * VDDA;
    v_r = C_SR / (C_SR + C_REF) * VDDA;
  end

  // V_c and V_cr tied to VDDA: no step, M1 auto-zeroed
  always @(posedge vct) begin
    stepped = 1'b0;
    i_m = 0.0;
    i_r = 0.0;
  end

  // step the gates through C_c: V_c and V_cr come from VDDA and share with the levels
  always @(posedge sin) begin
    v_f  = ((C_S + c_x + C_E) * v_f + C_G * VDDA) / (C_S + c_x + C_E + C_G);
    v_r  = ((C_SR + C_REF) * v_r + C_GR * VDDA) / (C_SR + C_REF + C_GR);
    dv   = VDDA - v_f;
    dv_r = VDDA - v_r;
    i_m  = square_law(dv);
    i_r  = N * square_law(dv_r);
    stepped = 1'b1;
  end

  // integrate M1's current on C_int
  wire integrating = amp && stepped && !rsti;

  always @(posedge rsti) v_int = 0.0;

  always @(posedge integrating) t_start = $realtime;

  always @(negedge integrating) v_int = v_int + i_m * ($realtime - t_start) * 1e-9 / C_INT;

  // ladder taps: t_j = I_r * R_j
  wire feeding = rep && stepped;

  always @(feeding) begin
    t0 = feeding ? i_r * R0 : 0.0;
    t1 = feeding ? i_r * R1 : 0.0;
    t2 = feeding ? i_r * R2 : 0.0;
    t3 = feeding ? i_r * R3 : 0.0;
  end

  // strobe: q_j = 1 when V_int is below tap j
  always @(posedge cmp) begin
    q[0] = (v_int + OFFSET0 + KICK < t0);
    q[1] = (v_int + OFFSET1 + KICK < t1);
    q[2] = (v_int + OFFSET2 + KICK < t2);
    q[3] = (v_int + OFFSET3 + KICK < t3);
  end

endmodule
