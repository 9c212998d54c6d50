.subckt ptat_loop vdd vss ota_out gate vbn

* CORE
* Q1 sits in the middle of the 3x3 array, the eight Q2 around it
xq1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit emitter, the 1 of the 1:8 ratio
xq2a vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight, ratio 8 sets phi_t ln 8
xq2b vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight, ratio 8 sets phi_t ln 8
xq2c vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight, ratio 8 sets phi_t ln 8
xq2d vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight, ratio 8 sets phi_t ln 8
xq2e vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight, ratio 8 sets phi_t ln 8
xq2f vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight, ratio 8 sets phi_t ln 8
xq2g vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight, ratio 8 sets phi_t ln 8
xq2h vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight, ratio 8 sets phi_t ln 8

xr1a b r1x vss sky130_fd_pr__res_high_po_0p35 l=90.4 $ four segments give R1 for 150 nA at tt
xr1b r1x r1y vss sky130_fd_pr__res_high_po_0p35 l=90.4 $ same segment as xr1a
xr1c r1y r1z vss sky130_fd_pr__res_high_po_0p35 l=90.4 $ same segment as xr1a
xr1d r1z e2 vss sky130_fd_pr__res_high_po_0p35 l=90.4 $ same segment as xr1a

xma_a a gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as two W=2 fingers, drawn like every copy of I
xma_b a gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ finger 2 of xma
xmb_a b gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit as two W=2 fingers, drawn like every copy of I
xmb_b b gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ finger 2 of xmb

* OTA
* B drives the diode side of the mirror, so ota_out rises when B is above A
xm1 mir b tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for offset, inputs at VBE
xm2 ota_out a tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xm1
xm3 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same Vsg as a unit, no systematic offset
xm4 ota_out mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xm3
xm5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrowest sink, 65 nA

* VBN LEG
xmn vbn gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a unit's current, outside the matched group
xmd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half width for half the current, so vbn and every sink stay put

* START-UP
* The MIM cap couples start to vdd, so the pull-down holds vbp low from the
* first few hundred mV of a supply ramp. Without it vbp rides up with vdd
* on 1.6 pF of gates, vbn floats near 0.5 V on the same coupling and the
* sense holds the start-up off until well after the ramp. The pull-up stack
* restarts a dead loop at a steady supply. It is gated by vbn, so it is
* nearly off once the vbn leg carries current, and eight long devices keep
* its standing current to a few nA at ff.
xck start vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF, several times the gate it drives
xmu1 start vbn su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up
xmu2 su1 vbn su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xmu1
xmu3 su2 vbn su3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xmu1
xmu4 su3 vbn su4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xmu1
xmu5 su4 vbn su5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xmu1
xmu6 su5 vbn su6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xmu1
xmu7 su6 vbn su7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xmu1
xmu8 su7 vbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xmu1
xms start vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ current sense, twice the vbn diode for a firm pull on start
xmk gate start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down on vbp

.ends ptat_loop

.subckt ptat vdd vss vbp vbn
xloop vdd vss vbp vbp vbn ptat_loop $ both OTA output and unit gates on vbp
.ends ptat
