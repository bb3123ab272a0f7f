.subckt dco_capture dco_en code_load coarse_t0 coarse_t1 coarse_t2 coarse_t3 coarse_t4 coarse_t5 coarse_t6 coarse_t7 coarse_t8 coarse_t9 coarse_t10 coarse_t11 coarse_t12 coarse_t13 coarse_t14 coarse_t15 coarse_t16 coarse_t17 coarse_t18 coarse_t19 coarse_t20 coarse_t21 coarse_t22 coarse_t23 coarse_t24 coarse_t25 coarse_t26 coarse_t27 coarse_t28 coarse_t29 coarse_t30 fine0 fine1 fine2 fine3 fine4 tap_fine tap_return cap_t0 cap_t1 cap_t2 cap_t3 cap_t4 cap_t5 cap_t6 cap_t7 cap_t8 cap_t9 cap_t10 cap_t11 cap_t12 cap_t13 cap_t14 cap_t15 cap_t16 cap_t17 cap_t18 cap_t19 cap_t20 cap_t21 cap_t22 cap_t23 cap_t24 cap_t25 cap_t26 cap_t27 cap_t28 cap_t29 cap_t30 cap_fine_b0 cap_fine_b1 cap_fine_b2 cap_fine_b3 cap_fine_b4 vdd vss

* the request toggles once a new word is on the bus. Four flops on the ring's clock give a load period
* 2.5 to 3.5 ring periods after it arrives, which covers the bus's settling at any period of 238 ps or more
Xsync1 clk code_load sync1 vdd vss capture_flop
Xsync2 clk sync1 sync2 vdd vss capture_flop
Xsync3 clk sync2 sync3 vdd vss capture_flop
Xsync4 clk sync3 sync4 vdd vss capture_flop

* the flops invert, so sync3 and sync4 differ except in the one period after a toggle
Np_inv3 sync3_b sync3 vdd vdd pmos_lvt nfin=1 l=20n $ xnor input
Nn_inv3 sync3_b sync3 vss vss nmos_lvt nfin=1 l=20n $ as the pmos
Np_inv4 sync4_b sync4 vdd vdd pmos_lvt nfin=1 l=20n $ xnor input
Nn_inv4 sync4_b sync4 vss vss nmos_lvt nfin=1 l=20n $ as the pmos
Nn_diff_a load sync3 diff_a vss nmos_lvt nfin=2 l=20n $ load low while sync3 and sync4 differ
Nn_diff_b diff_a sync4_b vss vss nmos_lvt nfin=2 l=20n $ as nn_diff_a
Nn_diff_c load sync3_b diff_c vss nmos_lvt nfin=2 l=20n $ as nn_diff_a
Nn_diff_d diff_c sync4 vss vss nmos_lvt nfin=2 l=20n $ as nn_diff_a
Np_same_a same_top sync3 vdd vdd pmos_lvt nfin=2 l=20n $ pull-up is the dual of the pull-down
Np_same_b same_top sync4_b vdd vdd pmos_lvt nfin=2 l=20n $ as np_same_a
Np_same_c load sync3_b same_top vdd pmos_lvt nfin=2 l=20n $ as np_same_a
Np_same_d load sync4 same_top vdd pmos_lvt nfin=2 l=20n $ as np_same_a

Xwindow dco_en load tap_fine tap_return clk fine_open fine_open_b window_open window_open_b vdd vss capture_window

* one register: both windows close as node3 falls. The fine bits pass to the bank's drivers while the
* fine stage is idle, the coarse bits while the edge is in the start and fine stage
Nn_pass0 fine0 fine_open held0 vss nmos_lvt nfin=2 l=20n $ fanout two into the driver, with the wire
Np_pass0 fine0 fine_open_b held0 vdd pmos_lvt nfin=2 l=20n $ as the nmos
Np_keep0 held0 cap_fine_b0 vdd vdd pmos_lvt nfin=1 l=80n $ weak, long, so the pass gate wins
Nn_keep0 held0 cap_fine_b0 vss vss nmos_lvt nfin=1 l=80n $ as the pmos
Nn_pass1 fine1 fine_open held1 vss nmos_lvt nfin=2 l=20n $ fanout two into the driver, with the wire
Np_pass1 fine1 fine_open_b held1 vdd pmos_lvt nfin=2 l=20n $ as the nmos
Np_keep1 held1 cap_fine_b1 vdd vdd pmos_lvt nfin=1 l=80n $ weak, long, so the pass gate wins
Nn_keep1 held1 cap_fine_b1 vss vss nmos_lvt nfin=1 l=80n $ as the pmos
Nn_pass2 fine2 fine_open held2 vss nmos_lvt nfin=2 l=20n $ fanout three into the driver
Np_pass2 fine2 fine_open_b held2 vdd pmos_lvt nfin=2 l=20n $ as the nmos
Np_keep2 held2 cap_fine_b2 vdd vdd pmos_lvt nfin=1 l=80n $ weak, long, so the pass gate wins
Nn_keep2 held2 cap_fine_b2 vss vss nmos_lvt nfin=1 l=80n $ as the pmos
Nn_pass3 fine3 fine_open held3 vss nmos_lvt nfin=3 l=20n $ fanout three into the driver
Np_pass3 fine3 fine_open_b held3 vdd pmos_lvt nfin=3 l=20n $ as the nmos
Np_keep3 held3 cap_fine_b3 vdd vdd pmos_lvt nfin=1 l=80n $ weak, long, so the pass gate wins
Nn_keep3 held3 cap_fine_b3 vss vss nmos_lvt nfin=1 l=80n $ as the pmos
Nn_pass4 fine4 fine_open held4 vss nmos_lvt nfin=4 l=20n $ fanout four into the driver
Np_pass4 fine4 fine_open_b held4 vdd pmos_lvt nfin=4 l=20n $ as the nmos
Np_keep4 held4 cap_fine_b4 vdd vdd pmos_lvt nfin=1 l=80n $ weak, long, so the pass gate wins
Nn_keep4 held4 cap_fine_b4 vss vss nmos_lvt nfin=1 l=80n $ as the pmos
Xfine_drive held0 held1 held2 held3 held4 cap_fine_b0 cap_fine_b1 cap_fine_b2 cap_fine_b3 cap_fine_b4 vdd vss capture_fine_drive

* coarse window lines, 70 um beside the coarse line in eight RC segments. The drivers sit beside band 31's bit,
* which has the least time. A bit further along gains more cell delay than the line adds, so no repeater is placed
Np_line_open coarse_open window_open_b vdd vdd pmos_lvt nfin=24 l=20n $ 14 fF line and 62 pass-gate fins, 16 and 32 fins gave less slack
Nn_line_open coarse_open window_open_b vss vss nmos_lvt nfin=24 l=20n $ as the pmos
Np_line_open_b coarse_open_b window_open vdd vdd pmos_lvt nfin=24 l=20n $ as np_line_open
Nn_line_open_b coarse_open_b window_open vss vss nmos_lvt nfin=24 l=20n $ as the pmos
Cwindow_open window_open vss {0.15f*cscale*wscale}
Cwindow_open_b window_open_b vss {0.15f*cscale*wscale}
Rcoarse_open_1 coarse_open coarse_open_1 {400*rscale} $ 8.75 um of M2
Rcoarse_open_2 coarse_open_1 coarse_open_2 {400*rscale} $ 8.75 um of M2
Rcoarse_open_3 coarse_open_2 coarse_open_3 {400*rscale} $ 8.75 um of M2
Rcoarse_open_4 coarse_open_3 coarse_open_4 {400*rscale} $ 8.75 um of M2
Rcoarse_open_5 coarse_open_4 coarse_open_5 {400*rscale} $ 8.75 um of M2
Rcoarse_open_6 coarse_open_5 coarse_open_6 {400*rscale} $ 8.75 um of M2
Rcoarse_open_7 coarse_open_6 coarse_open_7 {400*rscale} $ 8.75 um of M2
Rcoarse_open_8 coarse_open_7 coarse_open_8 {400*rscale} $ 8.75 um of M2
Ccoarse_open coarse_open vss {0.15f*cscale*wscale}
Ccoarse_open_1 coarse_open_1 vss {1.75f*cscale*wscale}
Ccoarse_open_2 coarse_open_2 vss {1.75f*cscale*wscale}
Ccoarse_open_3 coarse_open_3 vss {1.75f*cscale*wscale}
Ccoarse_open_4 coarse_open_4 vss {1.75f*cscale*wscale}
Ccoarse_open_5 coarse_open_5 vss {1.75f*cscale*wscale}
Ccoarse_open_6 coarse_open_6 vss {1.75f*cscale*wscale}
Ccoarse_open_7 coarse_open_7 vss {1.75f*cscale*wscale}
Ccoarse_open_8 coarse_open_8 vss {1.75f*cscale*wscale}
Rcoarse_open_b_1 coarse_open_b coarse_open_b_1 {400*rscale} $ 8.75 um of M2
Rcoarse_open_b_2 coarse_open_b_1 coarse_open_b_2 {400*rscale} $ 8.75 um of M2
Rcoarse_open_b_3 coarse_open_b_2 coarse_open_b_3 {400*rscale} $ 8.75 um of M2
Rcoarse_open_b_4 coarse_open_b_3 coarse_open_b_4 {400*rscale} $ 8.75 um of M2
Rcoarse_open_b_5 coarse_open_b_4 coarse_open_b_5 {400*rscale} $ 8.75 um of M2
Rcoarse_open_b_6 coarse_open_b_5 coarse_open_b_6 {400*rscale} $ 8.75 um of M2
Rcoarse_open_b_7 coarse_open_b_6 coarse_open_b_7 {400*rscale} $ 8.75 um of M2
Rcoarse_open_b_8 coarse_open_b_7 coarse_open_b_8 {400*rscale} $ 8.75 um of M2
Ccoarse_open_b coarse_open_b vss {0.15f*cscale*wscale}
Ccoarse_open_b_1 coarse_open_b_1 vss {1.75f*cscale*wscale}
Ccoarse_open_b_2 coarse_open_b_2 vss {1.75f*cscale*wscale}
Ccoarse_open_b_3 coarse_open_b_3 vss {1.75f*cscale*wscale}
Ccoarse_open_b_4 coarse_open_b_4 vss {1.75f*cscale*wscale}
Ccoarse_open_b_5 coarse_open_b_5 vss {1.75f*cscale*wscale}
Ccoarse_open_b_6 coarse_open_b_6 vss {1.75f*cscale*wscale}
Ccoarse_open_b_7 coarse_open_b_7 vss {1.75f*cscale*wscale}
Ccoarse_open_b_8 coarse_open_b_8 vss {1.75f*cscale*wscale}

* bits by their place along the line
Xcoarse0 coarse_t0 coarse_open_8 coarse_open_b_8 cap_t0 vdd vss capture_coarse_bit
Xcoarse1 coarse_t1 coarse_open_8 coarse_open_b_8 cap_t1 vdd vss capture_coarse_bit
Xcoarse2 coarse_t2 coarse_open_7 coarse_open_b_7 cap_t2 vdd vss capture_coarse_bit
Xcoarse3 coarse_t3 coarse_open_7 coarse_open_b_7 cap_t3 vdd vss capture_coarse_bit
Xcoarse4 coarse_t4 coarse_open_7 coarse_open_b_7 cap_t4 vdd vss capture_coarse_bit
Xcoarse5 coarse_t5 coarse_open_7 coarse_open_b_7 cap_t5 vdd vss capture_coarse_bit
Xcoarse6 coarse_t6 coarse_open_6 coarse_open_b_6 cap_t6 vdd vss capture_coarse_bit
Xcoarse7 coarse_t7 coarse_open_6 coarse_open_b_6 cap_t7 vdd vss capture_coarse_bit
Xcoarse8 coarse_t8 coarse_open_6 coarse_open_b_6 cap_t8 vdd vss capture_coarse_bit
Xcoarse9 coarse_t9 coarse_open_6 coarse_open_b_6 cap_t9 vdd vss capture_coarse_bit
Xcoarse10 coarse_t10 coarse_open_5 coarse_open_b_5 cap_t10 vdd vss capture_coarse_bit
Xcoarse11 coarse_t11 coarse_open_5 coarse_open_b_5 cap_t11 vdd vss capture_coarse_bit
Xcoarse12 coarse_t12 coarse_open_5 coarse_open_b_5 cap_t12 vdd vss capture_coarse_bit
Xcoarse13 coarse_t13 coarse_open_5 coarse_open_b_5 cap_t13 vdd vss capture_coarse_bit
Xcoarse14 coarse_t14 coarse_open_4 coarse_open_b_4 cap_t14 vdd vss capture_coarse_bit
Xcoarse15 coarse_t15 coarse_open_4 coarse_open_b_4 cap_t15 vdd vss capture_coarse_bit
Xcoarse16 coarse_t16 coarse_open_4 coarse_open_b_4 cap_t16 vdd vss capture_coarse_bit
Xcoarse17 coarse_t17 coarse_open_3 coarse_open_b_3 cap_t17 vdd vss capture_coarse_bit
Xcoarse18 coarse_t18 coarse_open_3 coarse_open_b_3 cap_t18 vdd vss capture_coarse_bit
Xcoarse19 coarse_t19 coarse_open_3 coarse_open_b_3 cap_t19 vdd vss capture_coarse_bit
Xcoarse20 coarse_t20 coarse_open_3 coarse_open_b_3 cap_t20 vdd vss capture_coarse_bit
Xcoarse21 coarse_t21 coarse_open_2 coarse_open_b_2 cap_t21 vdd vss capture_coarse_bit
Xcoarse22 coarse_t22 coarse_open_2 coarse_open_b_2 cap_t22 vdd vss capture_coarse_bit
Xcoarse23 coarse_t23 coarse_open_2 coarse_open_b_2 cap_t23 vdd vss capture_coarse_bit
Xcoarse24 coarse_t24 coarse_open_2 coarse_open_b_2 cap_t24 vdd vss capture_coarse_bit
Xcoarse25 coarse_t25 coarse_open_1 coarse_open_b_1 cap_t25 vdd vss capture_coarse_bit
Xcoarse26 coarse_t26 coarse_open_1 coarse_open_b_1 cap_t26 vdd vss capture_coarse_bit
Xcoarse27 coarse_t27 coarse_open_1 coarse_open_b_1 cap_t27 vdd vss capture_coarse_bit
Xcoarse28 coarse_t28 coarse_open_1 coarse_open_b_1 cap_t28 vdd vss capture_coarse_bit
Xcoarse29 coarse_t29 coarse_open coarse_open_b cap_t29 vdd vss capture_coarse_bit
Xcoarse30 coarse_t30 coarse_open coarse_open_b cap_t30 vdd vss capture_coarse_bit

Cclk clk vss {0.15f*cscale*wscale}
Csync1 sync1 vss {0.15f*cscale*wscale}
Csync2 sync2 vss {0.15f*cscale*wscale}
Csync3 sync3 vss {0.15f*cscale*wscale}
Csync4 sync4 vss {0.15f*cscale*wscale}
Csync3_b sync3_b vss {0.15f*cscale*wscale}
Csync4_b sync4_b vss {0.15f*cscale*wscale}
Cload load vss {0.15f*cscale*wscale}
Cdiff_a diff_a vss {0.15f*cscale*wscale}
Cdiff_c diff_c vss {0.15f*cscale*wscale}
Csame_top same_top vss {0.15f*cscale*wscale}
Cfine_open fine_open vss {2f*cscale*wscale}
Cfine_open_b fine_open_b vss {2f*cscale*wscale}
Cheld0 held0 vss {0.15f*cscale*wscale}
Cheld1 held1 vss {0.15f*cscale*wscale}
Cheld2 held2 vss {0.15f*cscale*wscale}
Cheld3 held3 vss {0.15f*cscale*wscale}
Cheld4 held4 vss {0.15f*cscale*wscale}
.ends dco_capture
