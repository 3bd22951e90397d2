// Model parameters at typical for the logic bench: scripts/model.py wrote this
// file in its run folder (signoff sim ... model --corner typical).
localparam real VDDA = 3.3;
localparam real C_LINE = 5e-12;
localparam real C_S = 1.80556803e-11;
localparam real C_E = 3.44897176e-14;
localparam real C_SR = 2.72201025e-11;
localparam real C_REF = 1.28220223e-11;
localparam real C_G = 6.12358229e-14;
localparam real C_GR = 4.30695217e-13;
localparam real K = 0.795660016;
localparam real D = 0.0184978294;
localparam real BETA = 1.85630743e-07;
localparam real N = 7.92762701;
localparam real C_INT = 7.61697e-12;
localparam real R0 = 785177.332;
localparam real R1 = 1003038.32;
localparam real R2 = 1225475.93;
localparam real R3 = 1559546.05;
localparam real OFFSET0 = 0;
localparam real OFFSET1 = 0;
localparam real OFFSET2 = 0;
localparam real OFFSET3 = 0;
localparam real KICK = 0;
