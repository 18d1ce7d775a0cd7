* fosse-thermo wake-up: en_a steps high with the supply already up, output held at 0.25 V
* gear integration: trapezoidal rings on the ammeters of ideal sources
.option method=gear
.include $ROOT/benches/include/held_output.spice
.param t_en=10u
Vdd vdd 0 {vdd}
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
Ren en_src en_a 1k

.control
set num_threads=1
save i(Vout)
tran 10n 60u
meas tran i_final avg i(Vout) from=55u to=60u
let error = abs(i(Vout) / i_final - 1)
meas tran t_settle when error=0.01 cross=last
let settle_us = (t_settle - 10e-6) * 1e6
echo "settle_us = $&settle_us"

* waveform for the datasheet, on a 50 ns grid from 5 us before the edge
let i_osc_over_final = i(Vout) / i_final
set sim_plot = $curplot
setplot new
compose time_us start=-5 stop=50 lin=1101
let time = time_us * 1e-6 + 10e-6
setscale time
let i_osc_over_final = interpolate({$sim_plot}.i_osc_over_final)
setscale time_us
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt i_osc_over_final
.endc
.end
