.subckt spine_ff d cp cn q qb vdd vss
* master, open while cp is low
Nmaster_n d cn m1 vss nmos_lvt nfin=1 l=20n $ 1 fin: loads only the next latch
Nmaster_p d cp m1 vdd pmos_lvt nfin=1 l=20n $ 1 fin: loads only the next latch
Nm2_n m2 m1 vss vss nmos_lvt nfin=1 l=20n $ 1 fin: drives one pass gate
Nm2_p m2 m1 vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: drives one pass gate
Nm3_n m3 m2 vss vss nmos_lvt nfin=1 l=20n $ 1 fin: keeper
Nm3_p m3 m2 vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: keeper
Nhold_n m3 cp m1 vss nmos_lvt nfin=1 l=20n $ 1 fin: keeper
Nhold_p m3 cn m1 vdd pmos_lvt nfin=1 l=20n $ 1 fin: keeper

* slave, open while cp is high
Nslave_n m2 cp s1 vss nmos_lvt nfin=1 l=20n $ 1 fin: loads only the output inverter
Nslave_p m2 cn s1 vdd pmos_lvt nfin=1 l=20n $ 1 fin: loads only the output inverter
Nq_n q s1 vss vss nmos_lvt nfin=1 l=20n $ 1 fin: drives one gate input
Nq_p q s1 vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: drives one gate input
Nqb_n qb q vss vss nmos_lvt nfin=1 l=20n $ 1 fin: keeper, also an output
Nqb_p qb q vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: keeper, also an output
Nshold_n qb cn s1 vss nmos_lvt nfin=1 l=20n $ 1 fin: keeper
Nshold_p qb cp s1 vdd pmos_lvt nfin=1 l=20n $ 1 fin: keeper

Cm1 m1 vss {0.15f*cscale*wscale}
Cm2 m2 vss {0.15f*cscale*wscale}
Cm3 m3 vss {0.15f*cscale*wscale}
Cs1 s1 vss {0.15f*cscale*wscale}
.ends spine_ff
