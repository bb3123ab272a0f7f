.subckt dco_fine_bank node0 node1 node2 node3 enable0 enable1 enable2 enable3 enable4 vdd vss

* a load is worth a different delay on each node, so bits 2 to 4 put a quarter of their loads on every
* node, and bit 0, bit 1 and a load held off fill each node to eight
* node0
Xload0_0 node0 enable0 vdd vss dco_fine_load
Xload2_0 node0 enable2 vdd vss dco_fine_load
Xload3_0 node0 enable3 vdd vss dco_fine_load
Xload3_1 node0 enable3 vdd vss dco_fine_load
Xload4_0 node0 enable4 vdd vss dco_fine_load
Xload4_1 node0 enable4 vdd vss dco_fine_load
Xload4_2 node0 enable4 vdd vss dco_fine_load
Xload4_3 node0 enable4 vdd vss dco_fine_load
* node1
Xload1_0 node1 enable1 vdd vss dco_fine_load
Xload2_1 node1 enable2 vdd vss dco_fine_load
Xload3_2 node1 enable3 vdd vss dco_fine_load
Xload3_3 node1 enable3 vdd vss dco_fine_load
Xload4_4 node1 enable4 vdd vss dco_fine_load
Xload4_5 node1 enable4 vdd vss dco_fine_load
Xload4_6 node1 enable4 vdd vss dco_fine_load
Xload4_7 node1 enable4 vdd vss dco_fine_load
* node2
Xload1_1 node2 enable1 vdd vss dco_fine_load
Xload2_2 node2 enable2 vdd vss dco_fine_load
Xload3_4 node2 enable3 vdd vss dco_fine_load
Xload3_5 node2 enable3 vdd vss dco_fine_load
Xload4_8 node2 enable4 vdd vss dco_fine_load
Xload4_9 node2 enable4 vdd vss dco_fine_load
Xload4_10 node2 enable4 vdd vss dco_fine_load
Xload4_11 node2 enable4 vdd vss dco_fine_load
* node3
Xdummy node3 vss vdd vss dco_fine_load
Xload2_3 node3 enable2 vdd vss dco_fine_load
Xload3_6 node3 enable3 vdd vss dco_fine_load
Xload3_7 node3 enable3 vdd vss dco_fine_load
Xload4_12 node3 enable4 vdd vss dco_fine_load
Xload4_13 node3 enable4 vdd vss dco_fine_load
Xload4_14 node3 enable4 vdd vss dco_fine_load
Xload4_15 node3 enable4 vdd vss dco_fine_load
.ends dco_fine_bank
