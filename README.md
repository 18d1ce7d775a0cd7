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

RESULTS_TABLE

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
`spice/leaf/`, which hold the reason for each size beside the device. `make` netlists them into `build/`.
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
