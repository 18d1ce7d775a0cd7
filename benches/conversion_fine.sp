* fosse-thermo whole-circuit conversion, fine range
.param range_code=1 window_us=1638.4 t_en=20u
.include $ROOT/benches/include/conversion_bench.spice

.control
set num_threads=1
save v(done) v(xdut.osc) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13)
tran 20n 1690u
let count = 0
let bit = 0
let last = length(v(done)) - 1
while bit < 14
  let count = count + floor(v(q{$&bit})[last] / half_vdd / 2 + 0.5) * 2^bit
  let bit = bit + 1
end
let done_us = (t_done - 20e-6) * 1e6
let count_error = abs(count - expected)
let reading_degc = -40 + 165 * (count / window - 0.5)
echo "done_us = $&done_us"
echo "count = $&count"
echo "count_error = $&count_error"
echo "reading_degc = $&reading_degc"
.endc
.end
