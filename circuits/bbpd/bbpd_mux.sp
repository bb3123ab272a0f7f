.subckt bbpd_mux a b sel sel_b y vdd vss

* a when sel is low, b when sel is high
Nna1 na a ma vss nmos_lvt nfin=4 l=40n $ 4 fins at 40n: matched input device, light on the source pin
Nna2 ma sel_b vss vss nmos_lvt nfin=4 l=40n $ 4 fins at 40n: series select, matched as the input device
Npa1 na a vdd vdd pmos_lvt nfin=2 l=40n $ 2 fins at 40n: sets the trip point with Nna1
Npa2 na sel_b vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: static select
Nnb1 nb b mb vss nmos_lvt nfin=4 l=40n $ 4 fins at 40n: same as the a branch
Nnb2 mb sel vss vss nmos_lvt nfin=4 l=40n $ 4 fins at 40n: same as the a branch
Npb1 nb b vdd vdd pmos_lvt nfin=2 l=40n $ 2 fins at 40n: same as the a branch
Npb2 nb sel vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: static select

* merge
Nny1 y na my vss nmos_lvt nfin=2 l=20n $ 2 fins: falling edge of y, unused
Nny2 my nb vss vss nmos_lvt nfin=2 l=20n $ 2 fins: falling edge of y, unused
Npy1 y na vdd vdd pmos_lvt nfin=4 l=40n $ 4 fins at 40n: rising edge of y, used edge, matched
Npy2 y nb vdd vdd pmos_lvt nfin=4 l=40n $ 4 fins at 40n: same as Npy1

Cna na vss {0.15f*cscale*wscale}
Cnb nb vss {0.15f*cscale*wscale}
Cma ma vss {0.15f*cscale*wscale}
Cmb mb vss {0.15f*cscale*wscale}
Cmy my vss {0.15f*cscale*wscale}
Cy y vss {0.15f*cscale*wscale}
.ends bbpd_mux
