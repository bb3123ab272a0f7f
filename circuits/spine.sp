.subckt spine dco_clk out_en leaf0 leaf1 leaf2 leaf3 vdd vss
* enable synchronizer on the falling edge of dco_clk
* sync_cn lags sync_cp by one inverter, so the second flip-flop takes its input through
* two more inverters to hold its old value until its master has closed
xsync_clk dco_clk sync_cp vdd vss spine_inv1
xsync_clkb sync_cp sync_cn vdd vss spine_inv1
xff1 out_en sync_cp sync_cn sync1 sync1_b vdd vss spine_ff
xhold sync1_b sync1_d vdd vss spine_inv1
xff2 sync1_d sync_cp sync_cn en en_b vdd vss spine_ff

* gate
* en_b only moves just after dco_clk falls, while clk_b already holds the output low,
* so a leaf never sees a shortened pulse
xclk_in dco_clk clk_b vdd vss spine_clk_in
xgate clk_b en_b gated vdd vss spine_gate

* buffer and tree
xbuf gated gated_b vdd vss spine_buf
xtrunk gated_b trunk vdd vss spine_trunk_drv
xbranch0 trunk branch0 vdd vss spine_branch_drv
xbranch1 trunk branch1 vdd vss spine_branch_drv
xleaf0 branch0 leaf0 vdd vss spine_leaf_drv
xleaf1 branch0 leaf1 vdd vss spine_leaf_drv
xleaf2 branch1 leaf2 vdd vss spine_leaf_drv
xleaf3 branch1 leaf3 vdd vss spine_leaf_drv

* wire loads
Csync_cp sync_cp vss {0.15f*cscale*wscale}
Csync_cn sync_cn vss {0.15f*cscale*wscale}
Csync1 sync1 vss {0.15f*cscale*wscale}
Csync1_b sync1_b vss {0.15f*cscale*wscale}
Csync1_d sync1_d vss {0.15f*cscale*wscale}
Cen en vss {0.15f*cscale*wscale}
Cen_b en_b vss {0.15f*cscale*wscale}
Cclk_b clk_b vss {0.15f*cscale*wscale}
Cgated gated vss {0.15f*cscale*wscale}
Cgated_b gated_b vss {0.15f*cscale*wscale}
Ctrunk trunk vss {8f*cscale*wscale}
Cbranch0 branch0 vss {4f*cscale*wscale}
Cbranch1 branch1 vss {4f*cscale*wscale}
Cleaf0 leaf0 vss {2f*cscale*wscale}
Cleaf1 leaf1 vss {2f*cscale*wscale}
Cleaf2 leaf2 vss {2f*cscale*wscale}
Cleaf3 leaf3 vss {2f*cscale*wscale}
.ends spine
