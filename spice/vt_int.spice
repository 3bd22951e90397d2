* vt_int: reset integrator. M1's drain current charges C_int during the
* amplification, V_int = I*T/C_int; rst grounds it before and while M1's drain
* lands on it (DR-6), and in power-down.
* ports: in (from vt_gm's drain switch), rst (VDDA level, 1 = reset), vss
.subckt vt_int in rst vss
* C_int: 59 x 59 um MIM, about 7.0 pF: V_int about 0.2 V with no touch and
* 1.0 V at C_t = 5 pF (I = 17-85 nA, T = 82 clocks), inside the comparators'
* 0.2-1.2 V; C_a = C_c + gate stays below C_int/40 (DR-2).
* Bottom plate (c1) on vss.
XCI in vss sky130_fd_pr__cap_mim_m3_1 w=59 l=59
* reset nMOS 0.42/2: minimum W keeps junction leakage off C_int, and L = 2
* keeps its off-state leakage at ff, 85 C near 5 pA (0.42/0.5: 160 pA, 1% of
* V_int in 100 us); about 40 kOhm on, 0.3 us on 7 pF.
XMR in rst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends vt_int
