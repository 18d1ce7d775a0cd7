* fosse-thermo untrimmed I_PTAT at 27 C, one mismatch sample
* The core is taken at its DC operating point, which lands in the running state as the temperature sweep
* does. A transient from a supply ramp would need the core's full wake-up (tens of microseconds) for each of the
* samples. A sample that lands in the zero state reads near 0 uA and shows in the spread.
.include $ROOT/benches/include/held_output.spice
.option itl1=400
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en_a 1k

.control
set num_threads=1
op
let iptat_ua = i(Viptat) * 1e6
echo "iptat_ua = $&iptat_ua"
.endc
.end
