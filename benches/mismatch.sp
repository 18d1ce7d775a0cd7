* fosse-thermo untrimmed I_PTAT at 27 C, one mismatch sample
* gear integration: trapezoidal rings on the ammeters of ideal sources
.option method=gear
.include $ROOT/benches/include/held_output.spice
Vdd vdd 0 pwl(0 0 1u {vdd})
Ven en_src 0 pwl(0 0 1u {vdd})
Ren en_src en_a 1k

.control
set num_threads=1
save i(Viptat)
tran 20n 30u
meas tran iptat avg i(Viptat) from=25u to=30u
let iptat_ua = iptat * 1e6
echo "iptat_ua = $&iptat_ua"
.endc
.end
