.subckt spine_inv1 a y vdd vss
Nn y a vss vss nmos_lvt nfin=1 l=20n $ 1 fin: synchronizer clock and hold delay, kept off the clock path
Np y a vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: synchronizer clock and hold delay, kept off the clock path
.ends spine_inv1
