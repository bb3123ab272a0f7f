.subckt spine_buf a y vdd vss
Nn y a vss vss nmos_lvt nfin=4 l=20n $ 4 fins: fanout of about 4 into the trunk driver
Np y a vdd vdd pmos_lvt nfin=5 l=20n $ 5 fins: 1.25 times the nmos for equal edges at ss
.ends spine_buf
