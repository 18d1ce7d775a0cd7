* fosse-thermo active supply current: the front end and the synthesised controller as kit cells
* gear integration: trapezoidal rings on the ammeters of ideal sources
.option method=gear klu
.include $ROOT/spice/thermo_afe.spice
.include $ROOT/build/thermo_ctrl_cells.spice
.include $ROOT/benches/include/afe_pins.spice
Vafe vdd_afe 0 pwl(0 0 1u {vdd})
Vctrl vdd_ctrl 0 pwl(0 0 1u {vdd})
* a squared sine sets no breakpoints, unlike a pulse (1.7 ns from 10 to 90 %)
Bclk clk_src 0 V={vdd / 2 * (1 + tanh(20 * sin(2 * pi * 1e7 * (time - 26n))))}
Rclk clk_src clk 1k
Ven en_src 0 pwl(0 0 5u 0 5.002u {vdd})
Ren en_src en 1k
Rrange range 0 1k

xafe vdd_afe 0 en_a vth osc tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5 thermo_afe
xctrl vdd_ctrl 0 clk en range osc count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
+ count10 count11 count12 count13 done en_a thermo_ctrl_cells

.control
set num_threads=1
save i(Vafe) i(Vctrl) v(en_a) v(osc)
tran 10n 60u
meas tran afe avg i(Vafe) from=40u to=60u
meas tran ctrl avg i(Vctrl) from=40u to=60u
let afe_ua = -afe * 1e6
let controller_ua = -ctrl * 1e6
let idd_ua = afe_ua + controller_ua

* A controller that drops en_a after the wake-up, or an oscillator that stops, reads low, so the currents
* are printed only for a conversion that runs through the window.
meas tran en_a_low min v(en_a) from=6u to=60u
meas tran osc_high max v(osc) from=40u to=60u
meas tran osc_low min v(osc) from=40u to=60u
if en_a_low < 0.8 | osc_high < 0.8 | osc_low > 0.8
  echo "active: no conversion ran through the window (en_a down to $&en_a_low V, osc from $&osc_low to $&osc_high V), so no current is printed"
else
  echo "afe_ua = $&afe_ua"
  echo "controller_ua = $&controller_ua"
  echo "idd_ua = $&idd_ua"
end
.endc
.end
