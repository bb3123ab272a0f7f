.subckt bbpd_latch set_b reset_b clear q q_b vdd vss

* input inverters: the strongarm sees the same load whatever the latch holds, which would otherwise
* give the detector hysteresis of a few tenths of a picosecond
Nnset set set_b vss vss nmos_lvt nfin=1 l=20n $ 1 fin: light load on the strongarm output
Npset set set_b vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: light load on the strongarm output
Nnreset reset reset_b vss vss nmos_lvt nfin=1 l=20n $ 1 fin: matches Nnset
Npreset reset reset_b vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: matches Npset

* arming
* An early decision is taken only after the strongarm has been reset since clear fell. With the dividers
* held in reset, fb and rep_div both sit high, so the strongarm evaluates while clear is held and would
* otherwise hand that decision to the latch when clear falls.
Nnidle1 idle set vss vss nmos_lvt nfin=1 l=20n $ 1 fin: static level
Nnidle2 idle reset vss vss nmos_lvt nfin=1 l=20n $ 1 fin: static level
Npidle1 idle set pidle vdd pmos_lvt nfin=1 l=20n $ 1 fin: static level
Npidle2 pidle reset vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: static level
Nnarmb1 armed_b idle vss vss nmos_lvt nfin=1 l=20n $ 1 fin: static level
Nnarmb2 armed_b armed vss vss nmos_lvt nfin=1 l=20n $ 1 fin: holds state only
Nparmb1 armed_b idle parmb vdd pmos_lvt nfin=1 l=20n $ 1 fin: static level
Nparmb2 parmb armed vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: static level
Nnarm1 armed clear vss vss nmos_lvt nfin=1 l=20n $ 1 fin: static clear
Nnarm2 armed armed_b vss vss nmos_lvt nfin=1 l=20n $ 1 fin: holds state only
Nparm1 armed clear parm vdd pmos_lvt nfin=1 l=20n $ 1 fin: static level
Nparm2 parm armed_b vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: static level

* nor latch, clear forces q low
Nnq1 q reset vss vss nmos_lvt nfin=1 l=20n $ 1 fin: pulls q low on a late decision
Nnq2 q q_b vss vss nmos_lvt nfin=1 l=20n $ 1 fin: holds state only
Nnqc q clear vss vss nmos_lvt nfin=1 l=20n $ 1 fin: static clear
Npq1 q reset pq1 vdd pmos_lvt nfin=2 l=20n $ 2 fins: three in series raise q
Npq2 pq1 q_b pq2 vdd pmos_lvt nfin=2 l=20n $ 2 fins: three in series raise q
Npqc pq2 clear vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins: three in series raise q
Nnqb1 q_b set nqb vss nmos_lvt nfin=2 l=20n $ 2 fins: two in series pull q_b low on an early decision
Nnqba nqb armed vss vss nmos_lvt nfin=2 l=20n $ 2 fins: two in series pull q_b low on an early decision
Nnqb2 q_b q vss vss nmos_lvt nfin=1 l=20n $ 1 fin: holds state only
Npqb1 q_b set pqb vdd pmos_lvt nfin=2 l=20n $ 2 fins: two in series raise q_b
Npqba q_b armed pqb vdd pmos_lvt nfin=1 l=20n $ 1 fin: raises q_b while disarmed, static
Npqb2 pqb q vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins: two in series raise q_b

Cset set vss {0.15f*cscale*wscale}
Creset reset vss {0.15f*cscale*wscale}
Cidle idle vss {0.15f*cscale*wscale}
Cpidle pidle vss {0.15f*cscale*wscale}
Carmed armed vss {0.15f*cscale*wscale}
Carmed_b armed_b vss {0.15f*cscale*wscale}
Cparmb parmb vss {0.15f*cscale*wscale}
Cparm parm vss {0.15f*cscale*wscale}
Cpq1 pq1 vss {0.15f*cscale*wscale}
Cpq2 pq2 vss {0.15f*cscale*wscale}
Cnqb nqb vss {0.15f*cscale*wscale}
Cpqb pqb vss {0.15f*cscale*wscale}
.ends bbpd_latch
