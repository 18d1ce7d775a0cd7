* fosse-thermo wake-up with a three-sigma offset of the D1/D2 pair, both signs
* The offset is added to the threshold of every D2 unit (0.84 mV sigma for the pair, so 2.5 mV). An offset
* against dV can hold the core in a high-current state, so each run must settle to a current near the one
* without offset. scripts/pair_offset_bench.py runs this deck with d2_units set to the D2 units that it finds
* in the netlist by their nets, because extraction renumbers the devices. A name that is missing stops the run.
.option method=gear
.include $ROOT/benches/include/held_output.spice
.param t_en=10u
Vdd vdd 0 {vdd}
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
Ren en_src en_a 1k

.control
set num_threads=1
save i(Viptat)
let results = vector(3)
let settles = vector(3)
let shifts = vector(3)
let shifts[1] = 2.5e-3
let shifts[2] = -2.5e-3
let unit_count = 0
foreach unit $d2_units
  let unit_count = unit_count + 1
end
* one slot more than units, since ngspice does not index a vector of length one (the merged extraction's D2)
let base = vector(unit_count + 1)

* The kit's corners move every threshold through delvto, so the offset goes on top of each unit's own value,
* which is read after the run without offset.
let k = 0
while k < 3
  if k > 0
    let j = 0
    foreach unit $d2_units
      let v = base[j] + shifts[k]
      alter $unit delvto = $&v
      let j = j + 1
    end
  end
  tran 10n 70u
  if k = 0
    let j = 0
    foreach unit $d2_units
      let base[j] = @{$unit}[delvto]
      let j = j + 1
    end
    echo "D2 delvto without offset (V): $&base"
  end
  meas tran i_final avg i(Viptat) from=60u to=70u
  let error = abs(i(Viptat) / i_final - 1)
  meas tran t_settle when error=0.01 cross=last
  let results[k] = i_final
  let settles[k] = (t_settle - 10e-6) * 1e6
  let k = k + 1
end
let ratio_plus = results[1] / results[0]
let ratio_minus = results[2] / results[0]
let shift_pct = 100 * vecmax(abs(results / results[0] - 1))
let settle_worst_us = vecmax(settles)
echo "ratio_plus = $&ratio_plus"
echo "ratio_minus = $&ratio_minus"
echo "shift_pct = $&shift_pct"
echo "settle_worst_us = $&settle_worst_us"
.endc
.end
