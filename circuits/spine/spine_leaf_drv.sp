.subckt spine_leaf_drv a y vdd vss
Nn y a vss vss nmos_lvt nfin=16 l=20n $ 16 fins: leaf wire and tile receivers, 12 fF
Np y a vdd vdd pmos_lvt nfin=20 l=20n $ 20 fins: leaf wire and tile receivers, 12 fF
.ends spine_leaf_drv
