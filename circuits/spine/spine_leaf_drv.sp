.subckt spine_leaf_drv a y vdd vss
Nn y a vss vss nmos_lvt nfin=16 l=20n $ 16 fins: 12 fF of leaf wire and receivers
Np y a vdd vdd pmos_lvt nfin=20 l=20n $ 20 fins: 1.25 times the nmos for equal edges at ss
.ends spine_leaf_drv
