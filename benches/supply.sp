runrc supply current, running, logic idle
.include $ROOT/cells/runrc_analog.spice
.include $ROOT/build/flow/runrc_cal.spice

* SUPPLY
Vsupply supply vss pwl(0 0 20u {vdd})
Rsupply supply vdd 2
Cdecouple vdd vss 20p
Vss vss 0 0

* LOGIC
* runrc_cal as make flow routed it, on the kit's cells, drives the trim
* inputs. The reference clock is stopped once calibration is over, so clk_ref
* is held low here and no register or clock buffer switches; the registers
* keep whatever state the supply ramp leaves them in. rst_n is high and
* cal_en low, so the output mux passes code_in, the typical code 36 (100100).
* osc follows clk_out through the load buffer, as in the circuit.
Rhigh vdd code_high 10k
Rlow code_low vss 10k
Chigh code_high vss 5f
Clow code_low vss 5f
Xlogic code_low code_high osc_in code_low
+ code_low code_low code_high code_low code_low code_high
+ trim0 trim1 trim2 trim3 trim4 trim5 cal_done vdd vss runrc_cal

* OSCILLATOR
Xdut vdd vss trim0 trim1 trim2 trim3 trim4 trim5 clk_out runrc_analog
Xosc_load clk_out vss vss vdd vdd osc_in sky130_fd_sc_hd__buf_1

.control
save vdd clk_out i(Vsupply)

* The same 10 ns step as every whole-circuit bench, because a longer one lets
* the latch take a spurious flip. The logic's 3,400 idle transistors make each
* step about twenty times as costly, so the current is averaged over two whole
* periods from the second rise, once ptat has settled within 2 %: at tt that
* reads 1.3941 uA against 1.3929 and 1.3918 uA from the third and the fourth.
tran 10n 65u 0 10n
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t_first when v(clk_out)=$&half rise=2
meas tran t_last when v(clk_out)=$&half rise=4
meas tran i_mean avg i(Vsupply) from=t_first to=t_last
let idd_ua = -i_mean * 1e6
let f_khz = 2 / (t_last - t_first) / 1e3
echo "idd_ua = $&idd_ua"
echo "f_khz = $&f_khz"
let osc = v(clk_out)
set wr_singlescale
set wr_vecnames
wrdata supply.txt osc
.endc
.end
