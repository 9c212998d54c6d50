.subckt follower_lo_ota vdd vss vbp inp inn out

* INPUT PAIR
xm1 mir inp tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, well on the source to lower Vsg for tail headroom
xm2 out inn tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xm1

* MIRROR LOAD
xm3 mir mir vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small gate area keeps the mirror pole above unity gain
xm4 out mir vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xm3

* TAIL
xm5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrowest copy of I, 35 nA

.ends follower_lo_ota

.subckt follower_lo vdd vss vbp in out
xota vdd vss vbp in out out follower_lo_ota $ inn on out, unity feedback
.ends follower_lo
