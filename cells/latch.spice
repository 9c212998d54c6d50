.subckt latch vdd vss set reset chg chg_b clk_out

* NOR LATCH
* Logic PMOS are pfet_01v8 with L=0.35, because lvt or L=0.15 devices leak 30 to 280 nA per um at ff and 70 C.
XMq_pa q_mid reset vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice the NMOS
XMq_pb q q_b q_mid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice the NMOS
XMq_na q reset vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMq_nb q q_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMqb_pa qb_mid set vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice the NMOS
XMqb_pb q_b q qb_mid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice the NMOS
XMqb_na q_b set vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMqb_nb q_b q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* STEERING DRIVERS
* chg_b is taken from chg rather than from q_b, so the ramp switches stay complementary
* even while set and reset are both high.
XMbuf_p q_inv q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load on q
XMbuf_n q_inv q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on q
XMchg_p chg q_inv vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ switch gates and 15 fF wire
XMchg_n chg q_inv vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch gates and 15 fF wire
XMchgb_p chg_b chg vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ switch gates and 15 fF wire
XMchgb_n chg_b chg vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch gates and 15 fF wire

* OUTPUT BUFFER
XMout_p clk_out chg_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.35 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ 20 fF load
XMout_n clk_out chg_b vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ 20 fF load

.ends latch
