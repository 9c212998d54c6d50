.subckt follower_lo_ota vdd vss vbp inp inn out

* INPUT PAIR
xm1 mir inp tail tail sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ standard Vt matches better than lvt, wide and well on the source for tail headroom at 1.5 V, 0 C
xm2 out inn tail tail sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xm1

* MIRROR LOAD
* Each load is two devices in series, because the lvt models have no bin for
* W=0.42 beyond L=20. A long, strongly inverted load adds little offset.
xm3a xm3_mid mir vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lower half of a 0.42/40 diode
xm3b mir mir xm3_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ upper half
xm4a xm4_mid mir vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xm3a
xm4b out mir xm4_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xm3b

* OUTPUT CAPACITOR
xcout out vss sky130_fd_pr__cap_mim_m3_1 w=16.05 l=16.05 $ about 0.5 pF, dominant pole well below the slow mirror pole

* TAIL
xm5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrowest copy of I, 35 nA

.ends follower_lo_ota

.subckt follower_lo vdd vss vbp in out
xota vdd vss vbp in out out follower_lo_ota $ inn on out, unity feedback
.ends follower_lo
