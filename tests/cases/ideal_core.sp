ideal relaxation core with unequal currents and crossing delays
* C = 2 pF, I_up = 100 nA, I_dn = 125 nA, vl = 0.5 V, vh = 0.764 V,
* t_hi = 0.4 us, t_lo = 0.6 us, as code 32 of model_ideal.txt. The model's
* formula gives a charge half of 6.43 us and a period of 11.574 us.
Cramp vc 0 2p
Bsource 0 vc I = v(chg) > 0.5 ? 100n : -125n
Bhigh above 0 V = v(vc) > 0.764 ? 1 : 0
Blow below 0 V = v(vc) < 0.5 ? 1 : 0

.model to_digital adc_bridge in_low=0.5 in_high=0.5
.model to_analog dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
.model high_delay d_buffer rise_delay=0.4u fall_delay=1p
.model low_delay d_buffer rise_delay=0.6u fall_delay=1p
.model gate d_nor rise_delay=1p fall_delay=1p
Abridge [above below] [above_d below_d] to_digital
Ahigh above_d reset high_delay
Alow below_d set low_delay
Aq [reset chg_b] chg_d gate
Aqb [set chg_d] chg_b gate
Aout [chg_d] [chg] to_analog
.ic v(vc)=0.6

.control
tran 1n 60u 0 1n
meas tran first when v(chg)=0.5 rise=2
meas tran middle when v(chg)=0.5 fall=1 td=first
meas tran last when v(chg)=0.5 rise=3
let high_us = (middle - first) * 1e6
let period_us = (last - first) * 1e6
echo "high_us = $&high_us"
echo "period_us = $&period_us"
.endc
.end
