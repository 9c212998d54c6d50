.subckt follower_hi_ota vdd vss vbn inp inn out

* INPUT PAIR
xm1 mir inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, gm near its limit
xm2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xm1

* MIRROR LOAD
xm3 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ short, keeps the mirror pole above unity gain
xm4 out mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xm3

* TAIL
* Two narrow sinks in series halve the narrowest single sink to 30 nA.
xm5 tail vbn ts vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 30 nA as a pair
xm6 ts vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xm5

.ends follower_hi_ota

.subckt follower_hi vdd vss vbn in out
xota vdd vss vbn in out out follower_hi_ota $ inn on out, unity feedback
.ends follower_hi
