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
 wire _10_;
 wire _11_;

 sg13g2_inv_2 _12_ (.Y(co),
    .A(_01_));
 sg13g2_inv_2 _13_ (.Y(d[3]),
    .A(_02_));
 sg13g2_inv_2 _14_ (.Y(_07_),
    .A(a[0]));
 sg13g2_inv_2 _15_ (.Y(_00_),
    .A(a[3]));
 sg13g2_inv_2 _16_ (.Y(d[0]),
    .A(_08_));
 sg13g2_inv_2 _17_ (.Y(_03_),
    .A(a[2]));
 sg13g2_inv_2 _18_ (.Y(d[1]),
    .A(_06_));
 sg13g2_inv_2 _19_ (.Y(_05_),
    .A(a[1]));
 sg13g2_inv_2 _20_ (.Y(d[2]),
    .A(_04_));
 bo_fa_1 _21_ (.CO(_01_),
    .S(_02_),
    .A(_00_),
    .B(b[3]),
    .CI(_09_));
 bo_fa_1 _22_ (.CO(_09_),
    .S(_04_),
    .A(_03_),
    .B(b[2]),
    .CI(_10_));
 bo_fa_1 _23_ (.CO(_10_),
    .S(_06_),
    .A(_05_),
    .B(b[1]),
    .CI(_11_));
 bo_ha_1 _24_ (.CO(_11_),
    .S(_08_),
    .A(_07_),
    .B(b[0]));
endmodule
