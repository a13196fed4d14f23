// port header for the d_cosim port-order test
module nailrf_bist (
    input  logic        CLK,      // clock
    input  logic [3:0]  RA_I,
    input  logic        WE_I,
    output logic [15:0] D,
    output logic        DONE
);
endmodule
