.subckt spine_trunk_drv a y vdd vss
Nn y a vss vss nmos_lvt nfin=16 l=20n $ 16 fins: trunk wire and two branch drivers
Np y a vdd vdd pmos_lvt nfin=20 l=20n $ 20 fins: 1.25 times the nmos for equal edges at ss
.ends spine_trunk_drv
