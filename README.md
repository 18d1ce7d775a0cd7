# fosse-thermo

fosse-thermo is a duty-cycled die temperature sensor for a power-management chip, built from SKY130 1.8 V
devices and running from 1.6 to 1.95 V. It reads -40 to 125 C as a 14-bit count, within ±2.5 C after a
two-point trim. A subthreshold PTAT core makes a current proportional to the thermal voltage, an offset
subtractor straightens it and applies the trim, and a relaxation oscillator turns it into a frequency of about
0.5 MHz at -40 C and 1.5 MHz at 125 C. A SystemVerilog controller counts oscillator periods in a window of the
10 MHz reference clock and powers the analog part down between conversions.

```
                     vth (0.5 V)
                         │
                  ┌──────┴─────┐ ioff
                  │ offset_ref ├──────┐
                  └──────▲─────┘      v
 ┌─────────────┐ iptat   │     ┌───────────────┐ iosc ┌────────────┐ osc ┌─────────────┐
 │ thermo_core ├─────────┼────>│trim_subtractor├─────>│ relax_osc  ├────>│ thermo_ctrl ├──> count[13:0]
 │ PTAT, peak  │ ibias   │     │ PTAT², trims  │      │ MIM, 2-st. │     │             ├──> done
 │ ref, start  ├─────────┴────>│               ├─────>│ comparator │     │             │<── clk, en, range
 └──────▲──────┘               └───────▲───────┘      └─────▲──────┘     └──────┬──────┘
        │                  trim_gain, trim_offset          vth                  │
        └──────────── en_a (analog enable, to every analog block) ──────────────┘
```

## Results

Every figure below is from the schematic (the leaves as netlisted by xschem, with estimated wire loads), run by
`signoff` in the whole CI run of this revision unless the run column says otherwise. "sim" marks a figure
from `signoff sim` of that one bench after its last change, because the bench changed after the CI run. Rows
that miss stand in `signoff/pending`, and nothing here is signed off.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| conversion_time (enable to done, fast) | 450 us | 435.4 us | 435.4 us | 435.4 us | conversion |
| conversion (count against own periods) | 2 counts | **16018** (count 16383) | 0.13 (count 150) | 1.70 (count 825) | conversion |
| conversion_fine | 2 counts | **missed**, see pending | | | conversion_fine |
| resolution_fast | 1 C | 0.53 C | 0.54 C | 0.32 C | resolution |
| resolution_fine | 0.25 C | 0.13 C | 0.13 C | 0.08 C | resolution |
| monotonic (least rise for 5 C, at 1.6 / 1.95 V) | 1 count | 11.4 / 5.4 | 9.3 / 9.4 | 14.4 / 15.7 | resolution |
| nonlinearity δ of I_OSC | 2 % | 1.64 % | 1.33 % | **2.14 %** | sweep |
| supply_shift | 1 C | 0.54 C | 0.55 C (sim) | 0.09 C | supply |
| wakeup | 10 us | | **25.7 us** | | wakeup |
| startup_1us | 1 | **0** | **0** | **0** | startup |
| startup_1ms | 1 | 1 | 1 | 1 | startup |
| untrimmed_spread (σ/mean, 30 seeds) | 2 % | 1.69 % (sim) | | | mismatch |
| active_current | 25 uA | not measured, see below | | | active |
| powerdown_current | 100 nA | | | 15.2 nA | powerdown |
| stability (phase margin) | 45 deg | 75.6 deg (sim) | 73.5 deg (sim) | 80.1 deg (sim) | stability |
| trim_error | 2.5 C | 2.46 C | **refused**: needs gain 1.285 of mid, word reaches 1.263 | **4.98 C** | trim |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic |
| model_error, model_agreement, flow rows | | not built | | | |

The supply bench also prints the dead time and the OTA offset at both supply ends:

| Corner | t_d at 1.6 / 1.95 V | OTA offset at 1.6 / 1.95 V |
|---|---|---|
| tt | 4.43 / 3.89 ns | -1.68 / -1.60 mV |
| ss_cold | 5.07 / 2.26 ns (sim) | -1.93 / -1.87 mV (sim) |
| ff_hot | -10.3 / -9.3 ns | -1.75 / -1.53 mV |

A negative t_d means that the comparator trips a few millivolts before vth, which its second stage is sized
to do. In power-down at ff_hot the core takes 0.10 nA, the offset reference 0.21 nA, the subtractor 7.4 nA
and the oscillator 7.5 nA.

The main misses have one cause, the core's slow wake-up (``doc/notes/core_wakeup.rst``). At tt the core is
still starting when the controller checks for oscillator periods, so the conversion reads 16383 as the
dead-oscillator rule requires. At ss_cold the core is up in time and the conversion reads within 0.13 counts
of its own periods.

The whole CI run of this revision (one `bash .ci/run` in a fresh clone, 8 cores) took 61 minutes of wall
time in the spec check alone (3635 s), before the planted fault. The fine conversion ran into its 50-minute
allowance and the transistor-level active-current bench into its allowance of that run (30 minutes, since
raised to 90), so neither gave a figure there. A fast conversion takes about 20 CPU-minutes at one corner
(19.5 minutes at tt in a `signoff sim` run), the resolution sweep about 6 minutes at each of its nine
corner and supply points, and the trim bench about 4 minutes a corner. The CI therefore exceeds its budget of
150 CPU-minutes, which stands in `signoff/pending`. The active current is not measured yet.

## Building and testing

```
make          # netlists the leaf schematics into build/ and runs a whole-circuit conversion at tt
make test     # the script tests, then signoff run on each configuration in signoff/
```

`make test` needs the project's sign-off tool, `signoff`, on the PATH, with ngspice (XSPICE and d_cosim),
xschem, Icarus Verilog, Yosys and the SKY130 PDK under `PDK_ROOT`. The last line of `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which lists every row, cell and fault that is not met or not built yet.

## Design

The leaves are xschem schematics in `xschem/`, typed out by `xschem/typeout.py` from the device lists in
`spice/leaf/`, which hold the reason for each size beside the device. The device lists themselves were typed
out by the design scripts in `spice/leaf/generators/`, which are committed with the parameters that made them. `make` netlists them into `build/`.
`spice/thermo_afe.spice` wires the four leaves together, and `spice/fosse_thermo.spice` adds the controller,
which runs in Icarus through ngspice's d_cosim in the whole-circuit benches. `rtl/thermo_ctrl.sv` is the
controller, and `rtl/synth.tcl` maps it onto sky130_fd_sc_hd for the transistor-level active-current bench.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.6 to 1.95 V |
| en | input | Enable, active high. Low resets the controller and powers the analog part down. It must be low while vdd ramps |
| clk | input | 10 MHz reference clock |
| vth | input | 0.5 V threshold from the bandgap, DC load below 1 nA |
| range | input | 0 for a 4096-cycle window (fast), 1 for 16384 cycles (fine), read when en rises |
| tg[6:0], to[5:0] | input | Static gain and offset trim words |
| count[13:0] | output | Oscillator periods in the window, valid while done is high |
| done | output | High from the end of the window until en falls |

A conversion takes 4355 clock cycles (435.5 us) in the fast range: two cycles of reset release, one idle
cycle, 256 cycles of wake-up and the 4096-cycle window. The count is read after trim as
T = -40 C + 165 C · (count / W − 0.5 MHz) / 1 MHz, with W = 409.6 us or 1638.4 us. If wake-up saw fewer than two
oscillator periods in its last 128 cycles, the count reads 16383, which reads hot.

The trim procedure is in `doc/trim.rst` and `scripts/trim.py`. The design review and the runs that cover its
findings are in `doc/design_review.rst`, and each design failure met on the way has a note in `doc/notes/`.
