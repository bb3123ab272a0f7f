.subckt dco_replica rep_en rep_fine0 rep_fine1 rep_fine2 rep_fine3 rep_fine4 rep_clk vdd vss

Xstart rep_en ret start node0 node1 node2 node3 line_in vdd vss dco_ring_start
* the capture's fine bit drivers, with no register: the replica's code is static through a trial
Xdrive rep_fine0 rep_fine1 rep_fine2 rep_fine3 rep_fine4 enable0 enable1 enable2 enable3 enable4 vdd vss capture_fine_drive
Xfine node0 node1 node2 node3 enable0 enable1 enable2 enable3 enable4 vdd vss dco_fine_bank
* output taken right after the enable gate, so the first edge after enable leaves at a delay that no
* code changes, and the offsets of both calibration passes cancel
Xbuffer start rep_clk vdd vss dco_output_buffer

* band 31: the head is the turn-around, as in the main line with coarse_t30 high
Xpre line_in a_head r_head ret vss vss vdd vss dco_coarse_cell
Xhead a_head a0 vss r_head vss vdd vdd vss dco_coarse_cell

* the main ring's capture taps, as dummies, so the two rings carry the same loads
Xtap_fine node2 tap_fine vdd vss dco_tap_buffer
Xtap_return r_head tap_return vdd vss dco_tap_buffer

* dummy load: rep_clk also drives div16, the copy of the divider's input, so the spine's two input
* inverters and the dco_clk wire are added here
Np_dummy dummy rep_clk vdd vdd pmos_lvt nfin=2 l=20n $ as the spine's clock input
Nn_dummy dummy rep_clk vss vss nmos_lvt nfin=2 l=20n $ as the spine's clock input
Np_dummy_sync dummy_sync rep_clk vdd vdd pmos_lvt nfin=1 l=20n $ as the spine's synchroniser clock
Nn_dummy_sync dummy_sync rep_clk vss vss nmos_lvt nfin=1 l=20n $ as the spine's synchroniser clock
Cdummy dummy vss {0.15f*cscale*wscale}
Cdummy_sync dummy_sync vss {0.15f*cscale*wscale}
Cenable0 enable0 vss {0.15f*cscale*wscale}
Cenable1 enable1 vss {0.15f*cscale*wscale}
Cenable2 enable2 vss {0.15f*cscale*wscale}
Cenable3 enable3 vss {0.15f*cscale*wscale}
Cenable4 enable4 vss {0.15f*cscale*wscale}
Ctap_fine tap_fine vss {2f*cscale*wscale}
Ctap_return tap_return vss {2f*cscale*wscale}
Cwire rep_clk vss {1.0f*cscale*wscale}
.ends dco_replica
