.subckt bbpd ref fb rep_div cal_mode clear early early_b vdd vss

Nncal cal_b cal_mode vss vss nmos_lvt nfin=1 l=20n $ 1 fin: static select
Npcal cal_b cal_mode vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: static select

* identical muxes, so a mode shifts clock and data alike
Xmuxclk ref fb cal_mode cal_b clk_mux vdd vss bbpd_mux
Xmuxdat fb rep_div cal_mode cal_b dat_mux vdd vss bbpd_mux

* input load dummies
* fb drives two mux inputs and the logic's fb pin. The dummy mux gives ref and rep_div the same two
* mux inputs, and the dummy inverter gives rep_div the logic pin, so that in either mode the clock and
* data pins carry equal loads and their edges match.
Xmuxdummy rep_div ref cal_mode cal_b dummy_mux vdd vss bbpd_mux
Nnrepdummy rep_dummy rep_div vss vss nmos_lvt nfin=1 l=20n $ 1 fin: same as the logic's fb pin
Nprepdummy rep_dummy rep_div vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: same as the logic's fb pin

* clock buffer
Nnck1 clk_b clk_mux vss vss nmos_lvt nfin=6 l=40n $ 6 fins at 40n: matched, and a fast edge into the clock driver
Npck1 clk_b clk_mux vdd vdd pmos_lvt nfin=6 l=40n $ 6 fins at 40n: same as Nnck1
Nnck2 clk clk_b vss vss nmos_lvt nfin=6 l=40n $ 6 fins at 40n: strongarm tail and resets, fastest clk at this load
Npck2 clk clk_b vdd vdd pmos_lvt nfin=6 l=40n $ 6 fins at 40n: strongarm tail and resets, fastest clk at this load

* complementary data
* dat_n trails dat_p by one stage, and the data delay is set against the clock path and the
* strongarm's aperture rather than matched to the clock path, so that the offset is near zero
Nnd1 dat_b dat_mux vss vss nmos_lvt nfin=3 l=40n $ 3 fins at 40n: sets the offset near zero
Npd1 dat_b dat_mux vdd vdd pmos_lvt nfin=3 l=40n $ 3 fins at 40n: sets the offset near zero
Nnd2 dat_p dat_b vss vss nmos_lvt nfin=4 l=40n $ 4 fins at 40n: matched, drives one input device
Npd2 dat_p dat_b vdd vdd pmos_lvt nfin=4 l=40n $ 4 fins at 40n: matched, drives one input device
Nnd3 dat_m dat_b vss vss nmos_lvt nfin=4 l=40n $ 4 fins at 40n: same load on dat_b as Nnd2
Npd3 dat_m dat_b vdd vdd pmos_lvt nfin=4 l=40n $ 4 fins at 40n: same load on dat_b as Npd2
Nnd4 dat_n dat_m vss vss nmos_lvt nfin=4 l=40n $ 4 fins at 40n: matched, drives one input device
Npd4 dat_n dat_m vdd vdd pmos_lvt nfin=4 l=40n $ 4 fins at 40n: matched, drives one input device

Xsa clk dat_p dat_n sa_p sa_n vdd vss bbpd_strongarm
Xlatch sa_p sa_n clear early early_b vdd vss bbpd_latch

Ccal_b cal_b vss {0.15f*cscale*wscale}
Cclk_mux clk_mux vss {0.15f*cscale*wscale}
Cdat_mux dat_mux vss {0.15f*cscale*wscale}
Cdummy_mux dummy_mux vss {0.15f*cscale*wscale}
Crep_dummy rep_dummy vss {0.15f*cscale*wscale}
Cclk_b clk_b vss {0.15f*cscale*wscale}
Cclk clk vss {0.15f*cscale*wscale}
Cdat_b dat_b vss {0.15f*cscale*wscale}
Cdat_p dat_p vss {0.15f*cscale*wscale}
Cdat_m dat_m vss {0.15f*cscale*wscale}
Cdat_n dat_n vss {0.15f*cscale*wscale}
Csa_p sa_p vss {0.15f*cscale*wscale}
Csa_n sa_n vss {0.15f*cscale*wscale}
.ends bbpd
