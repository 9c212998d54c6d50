.subckt ramp vdd vss vbp chg chg_b vc

* REFERENCE LEG
* The always-on switch copy puts the reference unit's drain where the charge unit's drain sits.
XMref_a vref vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy of I, two W=2 fingers as drawn
XMref_b vref vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ finger 2 of XMref
XMref_switch vbn_ramp vss vref vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of the charge switch
XMref_diode_a vbn_ramp vbn_ramp vss vss sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two W=2 fingers as drawn, area for 0.7 % mirror matching
XMref_diode_b vbn_ramp vbn_ramp vss vss sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ finger 2 of XMref_diode

* CHARGE SOURCE
XMup_a up vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy of I, two W=2 fingers as drawn
XMup_b up vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ finger 2 of XMup
XMup_vc vc chg_b up vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest lvt, least injection
XMup_dump dump chg up vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest lvt, least injection

* DISCHARGE SOURCE
XMdown_a down vbn_ramp vss vss sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirrors the reference diode 1:1, finger for finger
XMdown_b down vbn_ramp vss vss sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ finger 2 of XMdown
XMdown_vc vc chg_b down vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, least injection
XMdown_dump dump chg down vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, least injection

* DUMP HOLD
* A standing 1.25 I leaves the diode 0.25 I while the sink is dumped and 2.25 I while the
* charge unit is, which holds dump between 0.55 and 0.75 V at every corner.
XMhold_a dump vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy of I in the matched group, two W=2 fingers
XMhold_b dump vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ finger 2 of XMhold
XMhold_quarter dump vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter copy, 0.25 I
XMdump dump dump vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Vgs near mid-ramp

* CAPACITOR
XC1 vc vss sky130_fd_pr__cap_mim_m3_1 w=16.05 l=16.05 $ 525 fF with its edge
XC2 vc vss sky130_fd_pr__cap_mim_m3_1 w=16.05 l=16.05 $ 525 fF with its edge
XC3 vc vss sky130_fd_pr__cap_mim_m3_1 w=16.05 l=16.05 $ 525 fF with its edge
XC4 vc vss sky130_fd_pr__cap_mim_m3_1 w=16.05 l=16.05 $ 525 fF with its edge

.ends ramp
