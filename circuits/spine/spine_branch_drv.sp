.subckt spine_branch_drv a y vdd vss
Nn y a vss vss nmos_lvt nfin=12 l=20n $ 12 fins: branch wire and two leaf drivers
Np y a vdd vdd pmos_lvt nfin=15 l=20n $ 15 fins: 1.25 times the nmos for equal edges at ss
.ends spine_branch_drv
