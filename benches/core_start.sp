runrc start-up from a supply ramp at code 32, drawn core
.include $ROOT/cells/runrc_analog.spice

* SUPPLY
Vsupply supply vss pwl(0 0 20u {vdd})
Rsupply supply vdd 2
Cdecouple vdd vss 20p
Vss vss 0 0

* TRIM
* Code 32 held by the logic's output buffers, their inputs tied to the
* rails so that they follow the ramp.
Rhigh vdd code_high 10k
Rlow code_low vss 10k
Chigh code_high vss 5f
Clow code_low vss 5f
Xbuf_trim5 code_high vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_1
Xbuf_trim4 code_low vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_1
Xbuf_trim3 code_low vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_1
Xbuf_trim2 code_low vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_1
Xbuf_trim1 code_low vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_1
Xbuf_trim0 code_low vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_1

* OSCILLATOR
Xdut vdd vss trim0 trim1 trim2 trim3 trim4 trim5 clk_out runrc_analog
Xosc_load clk_out vss vss vdd vdd osc_in sky130_fd_sc_hd__buf_1

.control
save clk_out

* The 10 ns maximum step keeps the comparators' crossing delays right, as in
* startup_cal.
tran 10n 200u 0 10n
let osc = v(clk_out)
set wr_singlescale
set wr_vecnames
wrdata start.txt osc
.endc
.end
