* fosse-thermo nonlinearity: I_OSC and I_PTAT over -40 to 125 C, output held at 0.25 V
.include $ROOT/benches/include/held_output.spice
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en_a 1k
* Direct Newton and gmin stepping fail at every temperature, and where source stepping fails too, ngspice's
* default transient operating point (10 us) left front-end periods up to 1.5 % from settled. The operating
* point goes straight to source stepping and falls back to 60 us of transient.
.option klu noopiter gminsteps=0

.control
set num_threads=1
set wr_singlescale
* Each temperature is a transient from its operating point, and the currents are read after 30 us. A DC
* sweep solves every temperature afresh by source stepping, which is a quasi-static supply ramp, and at ff
* below -20 C it landed on states that the circuit leaves at once in a transient (I_OSC 0.28 against
* 0.346 uA at -30 C). Results go into vectors made before the first run.
let temps = vector(34) * 5 - 40
let iosc_ua = vector(34)
let iptat_ua = vector(34)
let k = 0
while k < 34
  reset
  optran 0 0 1 500n 60u 0
  let t = temps[k]
  option temp = $&t
  tran 100n 35u
  meas tran iosc_avg avg i(Vout) from=30u to=35u
  meas tran iptat_avg avg i(Viptat) from=30u to=35u
  let iosc_ua[k] = iosc_avg * 1e6
  let iptat_ua[k] = iptat_avg * 1e6
  let k = k + 1
end
setplot const
let temp_c = temps
setscale temp_c
wrdata sweep.txt iosc_ua iptat_ua
let i_cold = iosc_ua[0]
let i_hot = iosc_ua[33]
echo "iosc_cold_ua = $&i_cold"
echo "iosc_hot_ua = $&i_hot"
.endc
.end
