.subckt capture_window dco_en load tap_fine tap_return clk fine_open fine_open_b coarse_open coarse_open_b vdd vss
Np_en_b en_b dco_en vdd vdd pmos_lvt nfin=1 l=20n $ static
Nn_en_b en_b dco_en vss vss nmos_lvt nfin=1 l=20n $ as the pmos

* fine window: the load period, while node3 is high
Nn_fine_load fine_open_b load fine_series vss nmos_lvt nfin=32 l=20n $ two in series, the 2 fF window wire with doubled wires too
Nn_fine_tap fine_series tap_fine vss vss nmos_lvt nfin=32 l=20n $ as nn_fine_load
Nn_fine_en fine_open_b en_b vss vss nmos_lvt nfin=2 l=20n $ holds the window open while the ring is off
Np_fine_load fine_open_b load fine_top vdd pmos_lvt nfin=4 l=20n $ parallel pair over the series device
Np_fine_tap fine_open_b tap_fine fine_top vdd pmos_lvt nfin=4 l=20n $ as np_fine_load
Np_fine_en fine_top en_b vdd vdd pmos_lvt nfin=6 l=20n $ static series device
Np_fine fine_open fine_open_b vdd vdd pmos_lvt nfin=14 l=20n $ 2 fF window wire, five pass gates and the coarse window
Nn_fine fine_open fine_open_b vss vss nmos_lvt nfin=14 l=20n $ as the pmos

* coarse window: the fine window, while the edge is between ret and node3
Nn_coarse_fine coarse_open_b fine_open coarse_foot vss nmos_lvt nfin=8 l=20n $ series foot, a line driver and the inverter
Nn_coarse_ret coarse_foot tap_return vss vss nmos_lvt nfin=8 l=20n $ parallel pair under the foot
Nn_coarse_en coarse_foot en_b vss vss nmos_lvt nfin=4 l=20n $ holds the window open while the ring is off
Np_coarse_fine coarse_open_b fine_open vdd vdd pmos_lvt nfin=4 l=20n $ closes the window as node3 falls
Np_coarse_ret coarse_open_b tap_return coarse_top vdd pmos_lvt nfin=4 l=20n $ two in series
Np_coarse_en coarse_top en_b vdd vdd pmos_lvt nfin=4 l=20n $ as np_coarse_ret
Np_coarse coarse_open coarse_open_b vdd vdd pmos_lvt nfin=8 l=20n $ fanout three into the open_b line driver
Nn_coarse coarse_open coarse_open_b vss vss nmos_lvt nfin=8 l=20n $ as the pmos

* flop clock, rising as node3 falls
Np_clock clk tap_fine vdd vdd pmos_lvt nfin=2 l=20n $ twelve fins of flop clock, light on the tap
Nn_clock clk tap_fine vss vss nmos_lvt nfin=2 l=20n $ as the pmos

Cen_b en_b vss {0.15f*cscale*wscale}
Cfine_series fine_series vss {0.15f*cscale*wscale}
Cfine_top fine_top vss {0.15f*cscale*wscale}
Ccoarse_foot coarse_foot vss {0.15f*cscale*wscale}
Ccoarse_top coarse_top vss {0.15f*cscale*wscale}
.ends capture_window
