module tiny (CLK,
    EN,
    A,
    Y);
 input CLK;
 input EN;
 input [1:0] A;
 output [2:0] Y;

 wire n1;
 wire \q[0] ;

 nand2 _1_ (.B(A[1]),
    .Y(n1),
    .A(A[0]));
 dff \q[0]$_DFF_PN0_  (.RESET_B(EN),
    .D(n1),
    .Q(\q[0] ),
    .CLK(CLK));
 inv output1 (.A(\q[0] ),
    .Y(Y[0]));
 inv output2 (.Y(Y[2]),
    .A(n1));
 inv output3 (.Y(Y[1]),
    .A(EN));
 fill FILLER_0_0 ();
 fill FILLER_0_1 ();
endmodule
