runrc start-up and calibration from a supply ramp, logic co-simulated
.include $ROOT/cells/runrc_analog.spice

* SUPPLY AND CONTROLS
* vdd ramps from zero in 20 us; rst_n is released by the SoC's reset at 30 us.
Vsupply supply vss pwl(0 0 20u {vdd})
Rsupply supply vdd 2
Cdecouple vdd vss 20p
Vss vss 0 0
Vreset reset_source vss pwl(0 0 30u 0 30.01u {vdd})
Rreset reset_source rst_n 1k
Creset rst_n vss 5f
Renable vdd cal_en 10k
Ccode code_low vss 5f
Rcode code_low vss 10k

* REFERENCE CLOCK, 4 MHz
* A clipped-sine reference, as a TCXO gives it. A pulse source costs twice
* the CPU time here, because its corners are breakpoints for the whole circuit.
Vref ref_source vss sin({vdd/2} {vdd/2} 4meg)
Rref ref_source clk_ref 1k
Cref clk_ref vss 5f

* OSCILLATOR
Xdut vdd vss trim0 trim1 trim2 trim3 trim4 trim5 clk_out runrc_analog
Xosc_load clk_out vss vss vdd vdd osc_in sky130_fd_sc_hd__buf_1

* CALIBRATION LOGIC
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/runrc_cal.vvp"]
Ain [clk_ref rst_n osc_in cal_en code_low code_low code_low code_low code_low code_low]
+ [clk_ref_d rst_n_d osc_d cal_en_d code_in5 code_in4 code_in3 code_in2 code_in1 code_in0] to_logic
Acal [clk_ref_d rst_n_d osc_d cal_en_d code_in5 code_in4 code_in3 code_in2 code_in1 code_in0]
+ [cal_done_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] calibration
Aout [cal_done_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [cal_done_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a] from_logic

* OUTPUT BUFFERS
Xbuf_done cal_done_a vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_1
Xbuf_trim5 trim5_a vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_1
Xbuf_trim4 trim4_a vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_1
Xbuf_trim3 trim3_a vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_1
Xbuf_trim2 trim2_a vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_1
Xbuf_trim1 trim1_a vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_1
Xbuf_trim0 trim0_a vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_1
Cdone cal_done vss 5f

* END OF RUN
* The run stops once done_late passes 0.6 V, 144 to 204 us after cal_done
* over the supply range, which leaves the ten periods that the measurement
* needs after cal_done. The RC is part of the testbench, not of the IP.
Rlate cal_done done_late 400k
Clate done_late vss 1n

.control
save clk_out cal_done done_late trim0 trim1 trim2 trim3 trim4 trim5
stop when v(done_late) > 0.6

* The nanoamp comparators' nodes hold less charge than the truncation
* error's tolerance, so only the maximum step keeps their crossing delays
* right: 10 ns reads the period 0.15 % short, 50 ns 1.3 %.
tran 10n 1.3m 0 10n
let osc = v(clk_out)
let done = v(cal_done)
set wr_singlescale
set wr_vecnames
wrdata startup.txt osc done v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
