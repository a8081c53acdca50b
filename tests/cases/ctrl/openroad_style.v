module budrail_ctrl (CLK,
    EN,
    POR_N,
    VOUT_OK,
    \TRIM[3] ,
    \TRIM[2] ,
    \TRIM[1] ,
    \TRIM[0] ,
    BIAS_EN,
    AMP_EN,
    DISCHARGE,
    \CODE[3] ,
    \CODE[2] ,
    \CODE[1] ,
    \CODE[0] ,
    READY);
 input CLK;
 input EN;
 input POR_N;
 input VOUT_OK;
 input \TRIM[3] ;
 input \TRIM[2] ;
 input \TRIM[1] ;
 input \TRIM[0] ;
 output BIAS_EN;
 output AMP_EN;
 output DISCHARGE;
 output \CODE[3] ;
 output \CODE[2] ;
 output \CODE[1] ;
 output \CODE[0] ;
 output READY;

 wire \count[0] ;
 wire net5;

 // the output buffer of the flow
 inv _20_ (.A(\TRIM[0] ),
    .Y(\count[0] ));
 inv output5 (.A(\count[0] ),
    .Y(\CODE[0] ));
 tiehi _21_ (.L_HI(net5));
 nand2 _22_ (.A(net5),
    .B(BIAS_EN),
    .Y(READY));
endmodule
