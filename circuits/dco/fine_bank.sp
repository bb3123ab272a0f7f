.subckt dco_fine_bank node0 node1 node2 node3 fine0 fine1 fine2 fine3 fine4 vdd vss

* bit inverters: a set bit disables its loads, so frequency rises with the code
Np_bit0 enable0 fine0 vdd vdd pmos_lvt nfin=1 l=20n $ drives one two-fin gate, static
Nn_bit0 enable0 fine0 vss vss nmos_lvt nfin=1 l=20n $ as the pmos
Np_bit1 enable1 fine1 vdd vdd pmos_lvt nfin=1 l=20n $ drives 2 two-fin gates, static
Nn_bit1 enable1 fine1 vss vss nmos_lvt nfin=1 l=20n $ as the pmos
Np_bit2 enable2 fine2 vdd vdd pmos_lvt nfin=1 l=20n $ drives 4 two-fin gates, static
Nn_bit2 enable2 fine2 vss vss nmos_lvt nfin=1 l=20n $ as the pmos
Np_bit3 enable3 fine3 vdd vdd pmos_lvt nfin=1 l=20n $ drives 8 two-fin gates, static
Nn_bit3 enable3 fine3 vss vss nmos_lvt nfin=1 l=20n $ as the pmos
Np_bit4 enable4 fine4 vdd vdd pmos_lvt nfin=1 l=20n $ drives 16 two-fin gates, static
Nn_bit4 enable4 fine4 vss vss nmos_lvt nfin=1 l=20n $ as the pmos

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

* wire loads
Cenable0 enable0 vss {0.15f*cscale*wscale}
Cenable1 enable1 vss {0.15f*cscale*wscale}
Cenable2 enable2 vss {0.15f*cscale*wscale}
Cenable3 enable3 vss {0.15f*cscale*wscale}
Cenable4 enable4 vss {0.15f*cscale*wscale}
.ends dco_fine_bank
