// test parameters for the model: round numbers with a known access time
.VDD       (1.8),       // V
.V_PRE     (1.1),       // V
.V_TRIP    (0.9),       // V
.V_REL     (0.5),       // V
.C_BL      (100),       // fF
.C_VG      (25),        // fF
.I_CELL    (50),        // uA
.V_EQ      (0.01),      // V
.V_MID     (0.0002),    // V
.I_IDLE    (0.0002),    // uA
.I_SEL     (1e-05),     // uA
.I_ONE     (1e-05),     // uA
.T_WL      (0.1),       // ns
.T_SENSE   (0.3),       // ns
.T_DOUT    (0.2),       // ns
.T_CLK_RWL (1.2)        // ns
