runrc supply current, running, logic idle
.include $ROOT/cells/runrc_analog.spice

* SUPPLY
Vsupply supply vss pwl(0 0 20u {vdd})
Rsupply supply vdd 2
Cdecouple vdd vss 20p
Vss vss 0 0

* TRIM
* The logic is idle with its clock gated, so only its output buffers are
* simulated, holding the typical code 36 as cal_en low and code_in would.
Rhigh vdd code_high 10k
Rlow code_low vss 10k
Chigh code_high vss 5f
Clow code_low vss 5f
Xbuf_trim5 code_high vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_1
Xbuf_trim4 code_low vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_1
Xbuf_trim3 code_low vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_1
Xbuf_trim2 code_high vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_1
Xbuf_trim1 code_low vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_1
Xbuf_trim0 code_low vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_1

* OSCILLATOR
Xdut vdd vss trim0 trim1 trim2 trim3 trim4 trim5 clk_out runrc_analog
Xosc_load clk_out vss vss vdd vdd osc_in sky130_fd_sc_hd__buf_1

.control
save vdd clk_out i(Vsupply)
tran 50n 350u 0 50n
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t_first when v(clk_out)=$&half rise=12
meas tran t_last when v(clk_out)=$&half rise=22
meas tran i_mean avg i(Vsupply) from=t_first to=t_last
let idd_ua = -i_mean * 1e6
let f_khz = 10 / (t_last - t_first) / 1e3
echo "idd_ua = $&idd_ua"
echo "f_khz = $&f_khz"
.endc
.end
