.subckt dco dco_en coarse_t0 coarse_t1 coarse_t2 coarse_t3 coarse_t4 coarse_t5 coarse_t6 coarse_t7 coarse_t8 coarse_t9 coarse_t10 coarse_t11 coarse_t12 coarse_t13 coarse_t14 coarse_t15 coarse_t16 coarse_t17 coarse_t18 coarse_t19 coarse_t20 coarse_t21 coarse_t22 coarse_t23 coarse_t24 coarse_t25 coarse_t26 coarse_t27 coarse_t28 coarse_t29 coarse_t30 fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 dco_clk tap_fine tap_return vdd vss

Xstart dco_en ret start node0 node1 node2 node3 line_in vdd vss dco_ring_start
Xfine node0 node1 node2 node3 fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 vdd vss dco_fine_bank
* output taken right after the enable gate, so the first edge after enable leaves at a delay that no
* code changes, and the offsets of both calibration passes cancel
Xbuffer start dco_clk vdd vss dco_output_buffer

* capture windows: tap_fine follows node3 and tap_return follows the start, each one stage early
Xtap_fine node2 tap_fine vdd vss dco_tap_buffer
Xtap_return r_head tap_return vdd vss dco_tap_buffer

* the first cell always passes, so the head sees the same neighbours as any cell of the line
Xpre line_in a_head r_head ret vss vss vdd vss dco_coarse_cell
Xhead a_head a0 r0 r_head vss coarse_t30 vdd vss dco_coarse_cell

* coarse line: cell j is in the ring while coarse_t(30-j) is low
Xcell0 a0 a1 r1 r0 coarse_t30 coarse_t29 vdd vss dco_coarse_cell
Xcell1 a1 a2 r2 r1 coarse_t29 coarse_t28 vdd vss dco_coarse_cell
Xcell2 a2 a3 r3 r2 coarse_t28 coarse_t27 vdd vss dco_coarse_cell
Xcell3 a3 a4 r4 r3 coarse_t27 coarse_t26 vdd vss dco_coarse_cell
Xcell4 a4 a5 r5 r4 coarse_t26 coarse_t25 vdd vss dco_coarse_cell
Xcell5 a5 a6 r6 r5 coarse_t25 coarse_t24 vdd vss dco_coarse_cell
Xcell6 a6 a7 r7 r6 coarse_t24 coarse_t23 vdd vss dco_coarse_cell
Xcell7 a7 a8 r8 r7 coarse_t23 coarse_t22 vdd vss dco_coarse_cell
Xcell8 a8 a9 r9 r8 coarse_t22 coarse_t21 vdd vss dco_coarse_cell
Xcell9 a9 a10 r10 r9 coarse_t21 coarse_t20 vdd vss dco_coarse_cell
Xcell10 a10 a11 r11 r10 coarse_t20 coarse_t19 vdd vss dco_coarse_cell
Xcell11 a11 a12 r12 r11 coarse_t19 coarse_t18 vdd vss dco_coarse_cell
Xcell12 a12 a13 r13 r12 coarse_t18 coarse_t17 vdd vss dco_coarse_cell
Xcell13 a13 a14 r14 r13 coarse_t17 coarse_t16 vdd vss dco_coarse_cell
Xcell14 a14 a15 r15 r14 coarse_t16 coarse_t15 vdd vss dco_coarse_cell
Xcell15 a15 a16 r16 r15 coarse_t15 coarse_t14 vdd vss dco_coarse_cell
Xcell16 a16 a17 r17 r16 coarse_t14 coarse_t13 vdd vss dco_coarse_cell
Xcell17 a17 a18 r18 r17 coarse_t13 coarse_t12 vdd vss dco_coarse_cell
Xcell18 a18 a19 r19 r18 coarse_t12 coarse_t11 vdd vss dco_coarse_cell
Xcell19 a19 a20 r20 r19 coarse_t11 coarse_t10 vdd vss dco_coarse_cell
Xcell20 a20 a21 r21 r20 coarse_t10 coarse_t9 vdd vss dco_coarse_cell
Xcell21 a21 a22 r22 r21 coarse_t9 coarse_t8 vdd vss dco_coarse_cell
Xcell22 a22 a23 r23 r22 coarse_t8 coarse_t7 vdd vss dco_coarse_cell
Xcell23 a23 a24 r24 r23 coarse_t7 coarse_t6 vdd vss dco_coarse_cell
Xcell24 a24 a25 r25 r24 coarse_t6 coarse_t5 vdd vss dco_coarse_cell
Xcell25 a25 a26 r26 r25 coarse_t5 coarse_t4 vdd vss dco_coarse_cell
Xcell26 a26 a27 r27 r26 coarse_t4 coarse_t3 vdd vss dco_coarse_cell
Xcell27 a27 a28 r28 r27 coarse_t3 coarse_t2 vdd vss dco_coarse_cell
Xcell28 a28 a29 r29 r28 coarse_t2 coarse_t1 vdd vss dco_coarse_cell
Xcell29 a29 a30 r30 r29 coarse_t1 coarse_t0 vdd vss dco_coarse_cell
Xcell30 a30 a31 vss r30 coarse_t0 vdd vdd vss dco_coarse_cell
.ends dco
