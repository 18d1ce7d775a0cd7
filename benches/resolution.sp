* fosse-thermo resolution: eight oscillator periods at every 5 C from -40 to 125 C
.include $ROOT/benches/include/afe_running.spice
.param points=34

.control
set num_threads=1
save v(osc)
let temps = vector(34) * 5 - 40
let freqs = vector(34)
let k = 0
while k < 34
  let t = temps[k]
  option temp = $&t
  tran 10n 40u
  meas tran half find v(vdd) at=39u
  let threshold = half / 2
  meas tran eight trig v(osc) val=$&threshold rise=4 targ v(osc) val=$&threshold rise=12
  let freqs[k] = 8 / eight
  let k = k + 1
end
let counts_fast = freqs * 409.6e-6
let steps = counts_fast[1,33] - counts_fast[0,32]
let min_rise_counts = vecmin(steps)
let res_fast_degc = 5 / min_rise_counts
let res_fine_degc = res_fast_degc / 4
let f_cold_mhz = freqs[0] / 1e6
let f_hot_mhz = freqs[33] / 1e6
echo "min_rise_counts = $&min_rise_counts"
echo "res_fast_degc = $&res_fast_degc"
echo "res_fine_degc = $&res_fine_degc"
echo "f_cold_mhz = $&f_cold_mhz"
echo "f_hot_mhz = $&f_hot_mhz"
.endc
.end
