.subckt spine_inv1 a y vdd vss
Nn y a vss vss nmos_lvt nfin=1 l=20n $ 1 fin: clocks two flip-flops, kept off the clock path
Np y a vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: clocks two flip-flops, kept off the clock path
.ends spine_inv1
