.subckt comp_lo vdd vss vbp inp inn out

* INPUT STAGE
XMtail_a tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two narrow copies, 0.42 I
XMtail_b tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two narrow copies, 0.42 I
XMin_p stage1 inp tail tail sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, well on the tail, more area slows t_lo past 0.35 us
XMin_n mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XMin_p
XMload_d mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for matching, longer slows t_lo
XMload_o stage1 mirror vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as diode

* GAIN STAGE
XMgain stage2 stage1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small gate on stage1, its offset divides by the first stage's gain
XMsource stage2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow copy, 0.21 I

* OUTPUT BUFFER
* stage2 rises slowly on its 0.21 I load, so the inverter pulls down through an always-on
* long channel that caps its crowbar current. The pull-up carries the fast edge.
XMinv_p out stage2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ latch gate and 15 fF wire
XMinv_n out stage2 limit vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small gate on stage2
XMlimit_n limit vdd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ crowbar limit

.ends comp_lo
