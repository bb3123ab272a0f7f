.subckt bbpd_mux a b sel sel_b y vdd vss

* a when sel is low, b when sel is high
Nna1 na a ma vss nmos_lvt nfin=4 l=20n $ 4 fins: trip point near half the supply
Nna2 ma sel_b vss vss nmos_lvt nfin=4 l=20n $ 4 fins: trip point near half the supply
Npa1 na a vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins: equal rise and fall
Npa2 na sel_b vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: static select
Nnb1 nb b mb vss nmos_lvt nfin=4 l=20n $ 4 fins: trip point near half the supply
Nnb2 mb sel vss vss nmos_lvt nfin=4 l=20n $ 4 fins: trip point near half the supply
Npb1 nb b vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins: same as the a branch
Npb2 nb sel vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: static select

* merge
Nny1 y na my vss nmos_lvt nfin=2 l=20n $ 2 fins: falling edge of y
Nny2 my nb vss vss nmos_lvt nfin=2 l=20n $ 2 fins: falling edge of y
Npy1 y na vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins: rising edge of y, used edge
Npy2 y nb vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins: rising edge of y, used edge

Cna na vss {0.15f*cscale*wscale}
Cnb nb vss {0.15f*cscale*wscale}
Cma ma vss {0.15f*cscale*wscale}
Cmb mb vss {0.15f*cscale*wscale}
Cmy my vss {0.15f*cscale*wscale}
Cy y vss {0.15f*cscale*wscale}
.ends bbpd_mux
