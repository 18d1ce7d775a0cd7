* fosse-thermo nonlinearity: I_OSC and I_PTAT over -40 to 125 C, output held at 0.25 V
.include $ROOT/benches/include/held_output.spice
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en_a 1k

.control
set num_threads=1
set wr_singlescale
* A few points need more than the default 100 iterations to converge. Tighter tolerances were tried and
* let some points of this self-biased circuit jump to another solution.
.option itl2=400
dc temp -40 125 5
let iosc_ua = i(Vout) * 1e6
let iptat_ua = i(Viptat) * 1e6
wrdata sweep.txt iosc_ua iptat_ua
let i_cold = iosc_ua[0]
let i_hot = iosc_ua[length(iosc_ua) - 1]
echo "iosc_cold_ua = $&i_cold"
echo "iosc_hot_ua = $&i_hot"
.endc
.end
