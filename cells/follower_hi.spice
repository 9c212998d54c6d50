.subckt follower_hi_ota vdd vss vbn inp inn out

* INPUT PAIR
* Each input is a self-cascode. The wide upper device holds the drain of the
* long lower one about 75 mV above the tail, so the pair's DIBL no longer
* sees the mirror diode, which follows vdd, against the output at the input.
xm1 xm1_mid inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weak inversion, 48 um2 of gate for matching
xm1c mir inp xm1_mid vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 32 times xm1's W/L, cascode of the pair
xm2 xm2_mid inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xm1
xm2c out inn xm2_mid vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched to xm1c

* MIRROR LOAD
* Each load is two devices in series, because the lvt models have no bin for
* W=0.42 beyond L=20. A long, strongly inverted load adds little offset.
xm3a xm3_mid mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ upper half of a 0.42/30 diode
xm3b mir mir xm3_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lower half
xm4a xm4_mid mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xm3a
xm4b out mir xm4_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xm3b

* OUTPUT CAPACITOR
xcout out vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ about 0.7 pF, dominant pole well below the slow mirror pole, which the cascodes lower

* TAIL
* Two narrow sinks in series halve the narrowest single sink to 30 nA.
xm5 tail vbn ts vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 30 nA as a pair
xm6 ts vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xm5

.ends follower_hi_ota

.subckt follower_hi vdd vss vbn in out
xota vdd vss vbn in out out follower_hi_ota $ inn on out, unity feedback
.ends follower_hi
