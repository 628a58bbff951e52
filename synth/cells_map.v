// Gate types of abc -g onto the cells of one library, named by -D LIBRARY.
module \$_NOT_ (input A, output Y);
    `LIBRARY``__clkinv_4 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

// the spare input is tied high, because two joined inputs would switch two devices at once
module \$_NAND_ (input A, input B, output Y);
    `LIBRARY``__nand3_2 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(1'b1), .Y(Y));
endmodule

module \$_AOI3_ (input A, input B, input C, output Y);
    `LIBRARY``__a21oi_1 _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(C), .Y(Y));
endmodule

module \$_MUX_ (input A, input B, input S, output Y);
    `LIBRARY``__mux2_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .X(Y));
endmodule

module \$_XOR_ (input A, input B, output Y);
    `LIBRARY``__xor2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .X(Y));
endmodule
