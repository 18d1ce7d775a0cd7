* fosse-thermo noise: I_PTAT and I_OSC with the output held at 0.25 V, and the comparator input held at vth
* ngspice has no periodic noise analysis, so the deck takes small-signal noise at a fixed operating point and
* turns it into an estimate of the period jitter and of the count noise of a fast conversion.
.include $ROOT/benches/include/afe_pins.spice
.option noopiter gminsteps=0
Vdd vdd 0 dc {vdd} ac 1
Ven en_src 0 {vdd}
Ren en_src en_a 1k

xcore vdd 0 en_a iptat_core ibias_ref ibias_osc thermo_core
Viptat iptat_core iptat 0
xref vdd 0 en_a vth ibias_ref ioff offset_ref
xsub vdd 0 en_a iptat ioff tg0 tg1 tg2 tg3 tg4 tg5 tg6 to0 to1 to2 to3 to4 to5 iosc trim_subtractor
Vout iosc 0 0.25

* oscillator with its ramp held at vth, set below
xosc vdd 0 en_a vth ramp ibias_osc osc relax_osc
Vramp ramp 0 dc 0.5 ac 1
xload osc 0 0 vdd vdd osc_load sky130_fd_sc_hd__buf_1

* current probes, 1 V per uA, noiseless
Hptat ptat_probe 0 Viptat 1e6
Hosc osc_probe 0 Vout 1e6

.control
set num_threads=1
* KLU is left off because it breaks .noise
optran 0 0 1 500n 60u 0
let c_ramp = 1e-12
let v_th = 0.5
let window = 409.6e-6
let boltzmann = 1.380649e-23
* kT/C at 27 C, since the deck runs at tt alone
let kelvin = 300.15

* Figures that outlive one analysis's plot are made here, in the constants plot, and set by index.
let iosc_ua = vector(1)
let vth_v = vector(1)
let period = vector(1)
let periods = vector(1)
let count_iosc = vector(1)
let jitter_iosc_ps = vector(1)
let comparator_uv = vector(1)

* operating point
op
let iptat_na = i(Viptat) * 1e9
echo "iptat_na = $&iptat_na"
let iosc_ua[0] = i(Vout) * 1e6
echo "iosc_ua = $&iosc_ua"
let vth_v[0] = v(vth)
let period[0] = c_ramp * v_th / (iosc_ua * 1e-6)
let periods[0] = window / period

* The ramp is held at the vth pin's voltage. A DC sweep for the exact trip point ran source stepping at every
* point, so the first stage's balance at this point is printed in its place.
alter Vramp dc = $&vth_v
op
let balance_mv = (v(xosc.stage1) - v(xosc.mirror)) * 1e3
echo "comparator_balance_mv = $&balance_mv"

* I_OSC noise
noise v(osc_probe) Vdd dec 20 1 100Meg
setplot previous
let f = frequency
let psd = (onoise_spectrum * 1e-6) ^ 2
let iosc_1k_fa = onoise_spectrum[60] * 1e9
echo "iosc_noise_1khz_fa_rthz = $&iosc_1k_fa"

* The charge in a span of length L is I times L, so its noise is the current's PSD weighted by
* sin(pi f L)^2 / (pi f)^2. Above 1/L the weight is replaced by its mean, 1 / (2 pi^2 f^2), because the
* log-spaced points alias the sine.
let span = window
let weight = (sin(pi * f * span) / (pi * f)) ^ 2
let weight = weight * (f lt 1 / span) + (f ge 1 / span) / (2 * pi ^ 2 * f ^ 2)
let charge_var = 0
let k = 0
while k < length(f) - 1
  let charge_var = charge_var + (psd[k] * weight[k] + psd[k+1] * weight[k+1]) / 2 * (f[k+1] - f[k])
  let k = k + 1
end
let count_iosc[0] = periods * sqrt(charge_var) / (iosc_ua * 1e-6 * window)
echo "count_noise_iosc = $&count_iosc"

let span = period
let weight = (sin(pi * f * span) / (pi * f)) ^ 2
let weight = weight * (f lt 1 / span) + (f ge 1 / span) / (2 * pi ^ 2 * f ^ 2)
let charge_var = 0
let k = 0
while k < length(f) - 1
  let charge_var = charge_var + (psd[k] * weight[k] + psd[k+1] * weight[k+1]) / 2 * (f[k+1] - f[k])
  let k = k + 1
end
let jitter_iosc_ps[0] = sqrt(charge_var) / (iosc_ua * 1e-6) * 1e12
echo "jitter_iosc_ps = $&jitter_iosc_ps"

* I_PTAT noise
noise v(ptat_probe) Vdd dec 20 1 100Meg
setplot previous
let iptat_1k_fa = onoise_spectrum[60] * 1e9
echo "iptat_noise_1khz_fa_rthz = $&iptat_1k_fa"

* comparator input noise
noise v(xosc.stage1) Vramp dec 20 1k 1G
let comparator_uv[0] = onoise_total * 1e6
setplot previous
let gain = onoise_spectrum[0] / inoise_spectrum[0]
echo "comparator_gain = $&gain"
let comparator_uv[0] = comparator_uv / gain
echo "comparator_noise_uv = $&comparator_uv"

* The reset leaves kT/C on the ramp capacitor, which the small-signal analysis does not see.
let ktc_uv = sqrt(boltzmann * kelvin / c_ramp) * 1e6
echo "ktc_noise_uv = $&ktc_uv"
let threshold_uv = sqrt(comparator_uv ^ 2 + ktc_uv ^ 2)
let jitter_threshold_ps = c_ramp * threshold_uv * 1e-6 / (iosc_ua * 1e-6) * 1e12
echo "jitter_threshold_ps = $&jitter_threshold_ps"

* Threshold errors do not carry from one period to the next, since the reset empties the capacitor, so they
* add as the root of the number of periods. Charge noise adds across the whole window.
let count_threshold = sqrt(periods) * jitter_threshold_ps * 1e-12 / period
echo "count_noise_threshold = $&count_threshold"
let jitter_ps = sqrt(jitter_iosc_ps ^ 2 + jitter_threshold_ps ^ 2)
echo "jitter_ps = $&jitter_ps"
let count_noise = sqrt(count_iosc ^ 2 + count_threshold ^ 2)
echo "count_noise = $&count_noise"
echo "periods_fast = $&periods"
.endc
.end
