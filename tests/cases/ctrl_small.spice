* two trim bits and a gate drive, one statement split over two lines
.subckt ctrl_small VDD VSS TRIM0 TRIM1 TEST_EN EN0 EN1 ON_N
Xa0 TRIM0 VSS VSS VDD VDD n0 cell_inv
Xb0 n0 VSS VSS VDD VDD EN0 cell_inv ; second stage
Xa1 TRIM1 VSS VSS VDD VDD
+ n1 cell_inv
Xb1 n1 VSS VSS VDD VDD EN1 cell_inv
Xg VSS VSS VDD VDD ON_N TEST_EN cell_rev
.ends
