.subckt capture_coarse_bit d open open_b q vdd vss

* latch, open in the coarse window; the bus goes straight to the pass gate, so that only two stages
* follow the window's opening
Nn_pass d open held vss nmos_lvt nfin=2 l=20n $ two fins: a slow window edge and the 2 kOhm bus driver against the keeper
Np_pass d open_b held vdd pmos_lvt nfin=2 l=20n $ as the nmos
Np_latch held_b held vdd vdd pmos_lvt nfin=4 l=20n $ fanout four into the driver
Nn_latch held_b held vss vss nmos_lvt nfin=4 l=20n $ as the pmos
Np_keep held held_b vdd vdd pmos_lvt nfin=1 l=120n $ weak, long, so the pass gate wins on a slow window edge
Nn_keep held held_b vss vss nmos_lvt nfin=1 l=120n $ as the pmos

* driver of 104 fins of coarse-cell gate, two cells' worth
Np_drive q held_b vdd vdd pmos_lvt nfin=16 l=20n $ fanout three and a half, band 31's bit has the least time
Nn_drive q held_b vss vss nmos_lvt nfin=16 l=20n $ as the pmos

Cheld held vss {0.15f*cscale*wscale}
Cheld_b held_b vss {0.15f*cscale*wscale}
.ends capture_coarse_bit
