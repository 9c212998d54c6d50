.subckt comp_hi vdd vss vbp vbn inp inn out
* vbp is not connected inside. The port keeps one pin-out for both comparators.

* INPUT STAGE
XMtail tail vbn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrowest sink, 0.42 I
XMin_p_a stage1 inp tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, two W=2 fingers with 32 um2 of gate for matching
XMin_p_b stage1 inp tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ finger 2 of XMin_p
XMin_n_a mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XMin_p
XMin_n_b mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ finger 2 of XMin_n

* MIRROR LOAD
* Each load is two L=7 halves in series, 14 um of channel in all, so that the
* two loads can be drawn as a common centroid. Halves in parallel would need
* L=28, and the lvt models have no bin at W=0.42 beyond L=20.
XMload_d mirror mirror load_d_mid vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lower half of the diode, 14 um in all for strong inversion and matching, longer slows t_hi past 0.35 us
XMload_d_top load_d_mid mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ upper half of the diode
XMload_o stage1 mirror load_o_mid vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XMload_d
XMload_o_top load_o_mid mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XMload_d_top

* GAIN STAGE
XMgain stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small gate on stage1, its offset divides by the first stage's gain
XMsink_a stage2 vbn sink vss sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked pair, 0.21 I
XMsink_b sink vbn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked pair, 0.21 I

* OUTPUT BUFFER
* stage2 falls slowly once vc turns back, so the first inverter pulls up through an always-on
* long channel that caps its crowbar current. Do not starve it from vbp instead: an idle
* starve unit falls into triode and kicks vbp on every edge.
XMlimit_p limit vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ crowbar limit
XMinv1_p buffer stage2 limit vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small gate on stage2
XMinv1_n buffer stage2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small gate on stage2
XMinv2_p out buffer vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ latch gate and 15 fF wire
XMinv2_n out buffer vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ latch gate and 15 fF wire

.ends comp_hi
