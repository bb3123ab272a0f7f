.subckt capture_fine_drive in0 in1 in2 in3 in4 enable0 enable1 enable2 enable3 enable4 vdd vss
* bit drivers of the fine bank. Each enable net carries its wire as well as four fins a load, so the small
* bits get more than their loads alone would ask
Np_0 enable0 in0 vdd vdd pmos_lvt nfin=2 l=20n $ one load and the wire
Nn_0 enable0 in0 vss vss nmos_lvt nfin=2 l=20n $ as the pmos
Np_1 enable1 in1 vdd vdd pmos_lvt nfin=2 l=20n $ two loads and the wire
Nn_1 enable1 in1 vss vss nmos_lvt nfin=2 l=20n $ as the pmos
Np_2 enable2 in2 vdd vdd pmos_lvt nfin=3 l=20n $ four loads and the wire
Nn_2 enable2 in2 vss vss nmos_lvt nfin=3 l=20n $ as the pmos
Np_3 enable3 in3 vdd vdd pmos_lvt nfin=5 l=20n $ eight loads, fanout three
Nn_3 enable3 in3 vss vss nmos_lvt nfin=5 l=20n $ as the pmos
Np_4 enable4 in4 vdd vdd pmos_lvt nfin=8 l=20n $ sixteen loads, fanout four
Nn_4 enable4 in4 vss vss nmos_lvt nfin=8 l=20n $ as the pmos
.ends capture_fine_drive
