.subckt dco_replica rep_en rep_fine0 rep_fine1 rep_fine2 rep_fine3 rep_fine4 rep_clk vdd vss

Xstart rep_en ret node0 node1 node2 node3 line_in vdd vss dco_ring_start
Xfine node0 node1 node2 node3 rep_fine0 rep_fine1 rep_fine2 rep_fine3 rep_fine4 vdd vss dco_fine_bank
Xbuffer line_in rep_clk vdd vss dco_output_buffer

* band 31: the head is the turn-around, as in the main line with coarse_t30 high
Xpre line_in a_head r_head ret vss vss vdd vss dco_coarse_cell
Xhead a_head a0 vss r_head vss vdd vdd vss dco_coarse_cell

* dummy load: rep_clk also drives div16, the copy of the divider's input, so only the spine's input
* gate (stand-in of 2 + 2 fins) and the dco_clk wire are added here
Np_dummy dummy rep_clk vdd vdd pmos_lvt nfin=2 l=20n $ spine input gate stand-in
Nn_dummy dummy rep_clk vss vss nmos_lvt nfin=2 l=20n $ spine input gate stand-in
Cdummy dummy vss {0.15f*cscale*wscale}
Cwire rep_clk vss {1.0f*cscale*wscale}
.ends dco_replica
