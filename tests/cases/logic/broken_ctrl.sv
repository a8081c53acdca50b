// budrail_ctrl with a syntax error, for the compile failure test
module budrail_ctrl (
    input  logic CLK
    output logic READY
);
endmodule
