.subckt comp_lo vdd vss vbp inp inn out

* INPUT STAGE
XMtail_a tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two narrow copies, 0.42 I
XMtail_b tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two narrow copies, 0.42 I
XMin_p_a stage1 inp tail tail sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ standard Vt for matching, 30 um in six fingers for tail headroom at 1.5 V, 0 C
XMin_p_b stage1 inp tail tail sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ finger 2 of XMin_p
XMin_p_c stage1 inp tail tail sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ finger 3 of XMin_p
XMin_p_d stage1 inp tail tail sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ finger 4 of XMin_p
XMin_p_e stage1 inp tail tail sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ finger 5 of XMin_p
XMin_p_f stage1 inp tail tail sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ finger 6 of XMin_p
XMin_n_a mirror inn tail tail sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as XMin_p
XMin_n_b mirror inn tail tail sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ finger 2 of XMin_n
XMin_n_c mirror inn tail tail sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ finger 3 of XMin_n
XMin_n_d mirror inn tail tail sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ finger 4 of XMin_n
XMin_n_e mirror inn tail tail sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ finger 5 of XMin_n
XMin_n_f mirror inn tail tail sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ finger 6 of XMin_n

* MIRROR LOAD
* Each load is two devices in series, a 0.42/20 standard-Vt device in strong
* inversion. The clamp keeps the mirror near its balanced level, so the larger
* gate does not add to the crossing delay.
XMload_d mirror mirror load_d_mid vss sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ upper half of the diode
XMload_d_low load_d_mid mirror vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lower half of the diode
XMload_o stage1 mirror load_o_mid vss sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XMload_d
XMload_o_low load_o_mid mirror vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XMload_d_low

* STAGE1 CLAMP
* Between crossings the clamp holds stage1 a little below the gain stage's
* threshold, and the mirror at its balanced level, so a crossing no longer
* slews stage1 up from vss. The clamp's gate is set by replicas of XMgain and
* XMclamp at a quarter of their current, which puts the hold level about
* n Ut ln 32 (0.1 V) below the trip level at every corner.
XMbias_a bias_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series, 0.05 I
XMbias_b clamp_bias vbp bias_mid vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series, 0.05 I
XMref_clamp clamp_bias clamp_bias replica vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of XMclamp
XMref_gain replica replica vss vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=2 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ twice XMgain, 23 mV more margin against a clamp leak at the trip point
XMclamp mirror clamp_bias stage1 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes half of XMin_n's current while it holds

* GAIN STAGE
XMgain stage2 stage1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ its Vt against the replicas sets the clamp's leak at the trip point
XMsource stage2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow copy, 0.21 I

* OUTPUT BUFFER
* stage2 rises slowly on its 0.21 I load, so the inverter pulls down through an always-on
* long channel that caps its crowbar current. The pull-up carries the fast edge.
XMinv_p out stage2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ latch gate and 15 fF wire
XMinv_n out stage2 limit vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small gate on stage2
XMlimit_n limit vdd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ crowbar limit

.ends comp_lo
