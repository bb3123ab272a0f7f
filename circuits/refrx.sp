.subckt refrx ref_in ref vdd vss

* schmitt stage
Nnstack1 sx ref_in sn vss nmos_lvt nfin=3 l=20n $ 3 fins: sets the falling edge into the buffer
Nnstack2 sn ref_in vss vss nmos_lvt nfin=3 l=20n $ 3 fins: matches the upper device
Nnfeed sn sx vdd vss nmos_lvt nfin=1 l=20n $ 1 fin: sets the upper trip point
Npstack1 sx ref_in sp vdd pmos_lvt nfin=3 l=20n $ 3 fins: sets the rising edge into the buffer
Npstack2 sp ref_in vdd vdd pmos_lvt nfin=3 l=20n $ 3 fins: matches the upper device
Npfeed sp sx vss vdd pmos_lvt nfin=1 l=20n $ 1 fin: sets the lower trip point

* output driver
Nnout ref sx vss vss nmos_lvt nfin=4 l=20n $ 4 fins: ref edge close to the divider output edge
Npout ref sx vdd vdd pmos_lvt nfin=4 l=20n $ 4 fins: ref edge close to the divider output edge

Csx sx vss {0.15f*cscale*wscale}
Csn sn vss {0.15f*cscale*wscale}
Csp sp vss {0.15f*cscale*wscale}
.ends refrx
