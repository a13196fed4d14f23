// port header with a bidirectional port, which the d_cosim deck does not drive
module nailrf_bist (
    input  logic        CLK,
    inout  logic [3:0]  RA_I,
    output logic        DONE
);
endmodule
