// test parameters for the model: round numbers with a known access time
.VDD       (1.8),       // V
.V_PRE     (1.1),       // V
.V_TRIP    (0.9),       // V
.V_REL     (0.5),       // V
.C_BL      (100),       // fF
.C_VG      (25),        // fF
.I_CELL    (50),        // uA
.I_LEAK    (1e-06),     // uA
.T_WL      (0.1),       // ns
.T_SENSE   (0.5),       // ns
.T_CLK_RWL (1.2)        // ns
