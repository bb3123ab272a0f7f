.subckt bbpd ref fb rep_div cal_mode clear early early_b vdd vss

Nncal cal_b cal_mode vss vss nmos_lvt nfin=1 l=20n $ 1 fin: static select
Npcal cal_b cal_mode vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: static select

* identical muxes, so a mode shifts clock and data alike
Xmuxclk ref fb cal_mode cal_b clk_mux vdd vss bbpd_mux
Xmuxdat fb rep_div cal_mode cal_b dat_mux vdd vss bbpd_mux

* clock buffer
Nnck1 clk_b clk_mux vss vss nmos_lvt nfin=2 l=20n $ 2 fins: fast edge into the clock driver
Npck1 clk_b clk_mux vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins: fast edge into the clock driver
Nnck2 clk clk_b vss vss nmos_lvt nfin=4 l=20n $ 4 fins: strongarm tail and resets
Npck2 clk clk_b vdd vdd pmos_lvt nfin=4 l=20n $ 4 fins: strongarm tail and resets

* complementary data
* dat_n trails dat_p by one stage, and the data delay is set against the clock path and the
* strongarm's aperture rather than matched to the clock path, so that the offset is near zero
Nnd1 dat_b dat_mux vss vss nmos_lvt nfin=1 l=20n $ 1 fin: sets the offset near zero
Npd1 dat_b dat_mux vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: sets the offset near zero
Nnd2 dat_p dat_b vss vss nmos_lvt nfin=2 l=20n $ 2 fins: drives one input device
Npd2 dat_p dat_b vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins: drives one input device
Nnd3 dat_m dat_b vss vss nmos_lvt nfin=2 l=20n $ 2 fins: same load on dat_b as Nnd2
Npd3 dat_m dat_b vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins: same load on dat_b as Npd2
Nnd4 dat_n dat_m vss vss nmos_lvt nfin=2 l=20n $ 2 fins: drives one input device
Npd4 dat_n dat_m vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins: drives one input device

Xsa clk dat_p dat_n sa_p sa_n vdd vss bbpd_strongarm
Xlatch sa_p sa_n clear early early_b vdd vss bbpd_latch

Ccal_b cal_b vss {0.15f*cscale*wscale}
Cclk_mux clk_mux vss {0.15f*cscale*wscale}
Cdat_mux dat_mux vss {0.15f*cscale*wscale}
Cclk_b clk_b vss {0.15f*cscale*wscale}
Cclk clk vss {0.15f*cscale*wscale}
Cdat_b dat_b vss {0.15f*cscale*wscale}
Cdat_p dat_p vss {0.15f*cscale*wscale}
Cdat_m dat_m vss {0.15f*cscale*wscale}
Cdat_n dat_n vss {0.15f*cscale*wscale}
Csa_p sa_p vss {0.15f*cscale*wscale}
Csa_n sa_n vss {0.15f*cscale*wscale}
.ends bbpd
