* fosse-thermo resolution: eight oscillator periods at every 5 C from -40 to 125 C
.include $ROOT/benches/include/afe_running.spice
* From the running state at tt as its first guess (afe_front.spice), the operating point takes Newton's
* iteration, then source stepping, and falls back to 60 us of transient. ngspice's default transient operating
* point (10 us) left front-end periods up to 1.5 % from settled.

.control
set num_threads=1
save v(osc)
let temps = vector(34) * 5 - 40
let freqs = vector(34)
let half = @Vdd[dc] / 2
let lates = vector(34) * 0
* The first run gets 40 us. Each later run gets thirteen periods of the one before, which is slower. The
* first two periods are left out. A first edge later than two periods means that the operating point missed
* the running state and the core had to start, so its periods are not settled. Such a run reads zero, which
* fails every row of this bench, and late_starts counts them. Results are kept in vectors made before the
* first run, because a plain let inside the loop lands in that run's own plot.
let window = 40u
let k = 0
while k < 34
  reset
  optran 1 0 1 500n 60u 0
  let t = temps[k]
  option temp = $&t
  tran 10n $&window
  let eight = 0
  let first = 0
  meas tran first when v(osc)=$&half rise=1
  meas tran eight trig v(osc) val=$&half rise=3 targ v(osc) val=$&half rise=11
  let lates[k] = first gt eight / 4
  let freqs[k] = 8 / eight * (1 - lates[k])
  let window = 13 * eight / 8 + 1u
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
let late_starts = mean(lates) * 34
echo "late_starts = $&late_starts"
.endc
.end
