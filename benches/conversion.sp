* fosse-thermo whole-circuit conversion, fast range
.param range_code=0 t_en=20u
.include $ROOT/benches/include/conversion_bench.spice

.control
set num_threads=1
save v(done) v(vdd) v(xdut.osc) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13)
tran 20n 460u
let window_us = 409.6
meas tran vdd_end find v(vdd) at=460u
let half = vdd_end / 2
meas tran t_done when v(done)=$&half rise=1
* eight periods in the middle of the window, where wake-up has long settled
meas tran t_eight trig v(xdut.osc) val=$&half td=200u rise=1 targ v(xdut.osc) val=$&half td=200u rise=9
let count = 0
let bit = 0
let last = length(v(done)) - 1
while bit < 14
  let count = count + floor(v(q{$&bit})[last] / half / 2 + 0.5) * 2^bit
  let bit = bit + 1
end
let expected = window_us * 1e-6 * 8 / t_eight
let done_us = (t_done - 20e-6) * 1e6
let count_error = abs(count - expected)
* the nominal line read at the mid trim codes, so an untrimmed reading
let untrimmed_degc = -40 + 165 * (count / window_us - 0.5)
echo "done_us = $&done_us"
echo "count = $&count"
echo "count_error = $&count_error"
echo "untrimmed_degc = $&untrimmed_degc"
.endc
.end
