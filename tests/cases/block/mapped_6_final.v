module sub4_behav (co,
    a,
    b,
    d);
 output co;
 input [3:0] a;
 input [3:0] b;
 output [3:0] d;

 wire _00_;
 wire _01_;
 wire _02_;
 wire _03_;
 wire _04_;
 wire _05_;
 wire _06_;
 wire _07_;
 wire _08_;
 wire _09_;

 sg13g2_inv_1 _10_ (.Y(co),
    .A(_01_));
 sg13g2_inv_1 _11_ (.Y(d[3]),
    .A(_02_));
 sg13g2_inv_1 _12_ (.Y(d[1]),
    .A(_07_));
 sg13g2_inv_1 _13_ (.Y(_00_),
    .A(a[3]));
 sg13g2_inv_1 _14_ (.Y(_03_),
    .A(a[2]));
 sg13g2_nor2b_1 _15_ (.A(a[0]),
    .B_N(b[0]),
    .Y(_06_));
 sg13g2_xor2_1 _16_ (.B(a[0]),
    .A(b[0]),
    .X(d[0]));
 sg13g2_inv_1 _17_ (.Y(_05_),
    .A(a[1]));
 sg13g2_inv_1 _18_ (.Y(d[2]),
    .A(_04_));
 bo_fa_1 _19_ (.CO(_01_),
    .S(_02_),
    .A(_00_),
    .B(b[3]),
    .CI(_08_));
 bo_fa_1 _20_ (.CO(_08_),
    .S(_04_),
    .A(_03_),
    .B(b[2]),
    .CI(_09_));
 bo_fa_1 _21_ (.CO(_09_),
    .S(_07_),
    .A(_05_),
    .B(b[1]),
    .CI(_06_));
endmodule
