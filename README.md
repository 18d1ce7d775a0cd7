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
`signoff` in the whole CI run of this revision (one `bash .ci/run` in a fresh clone with an empty HOME, 8
cores). Rows that miss stand in `signoff/pending` with their figures, and nothing here is signed off.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| conversion_time (enable to done, fast) | 450 us | 435.4 us | 435.4 us | 435.4 us | conversion |
| conversion (count against own periods) | 2 counts | 0.71 (count 361) | 0.73 (count 148) | 0.94 (count 804) | conversion |
| conversion_fine | 2 counts | 0.88 (count 1446) | | | conversion_fine |
| resolution_fast | 1 C | 0.44 C | 0.57 C | 0.33 C | resolution |
| resolution_fine | 0.25 C | 0.11 C | 0.14 C | 0.08 C | resolution |
| monotonic (least rise for 5 C, worst of 1.6, 1.8 and 1.95 V) | 1 count | 11.3 | 8.8 | 15.0 | resolution |
| nonlinearity δ of I_OSC | 2 % | 1.22 % | 1.32 % | 1.65 % | sweep |
| supply_shift | 1 C | 0.56 C | 0.54 C | 0.90 C | supply |
| wakeup | 10 us | | **17.1 us** | | wakeup |
| startup_1us | 1 | **0** | **0** | **0** | startup |
| startup_1ms | 1 | 1 | 1 | 1 | startup |
| untrimmed_spread (σ/mean, 30 seeds) | 2 % | 1.25 % | | | mismatch |
| active_current | 25 uA | 16.5 uA (front end 11.0, controller 5.5) | | | active |
| powerdown_current | 100 nA | | | 14.3 nA | powerdown |
| stability (phase margin) | 45 deg | 75.6 deg | 73.5 deg | 80.1 deg | stability |
| trim_error | 2.5 C | 1.05 C | 0.87 C | **4.27 C** | trim |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic |
| model_error, model_agreement, flow rows | | not built | | | |

The project's own rows, from the second review of the plan:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| charged_enable_edges (edges 5 to 25 us after an enable from a charged capacitor) | at least 5 | 10 | 9 | 11 | charged_enable |
| pair_offset_shift (I_PTAT change, ±2.5 mV pair offset) | 5 % | 1.17 % | 2.29 % | 0.30 % | pair_offset |
| pair_offset_settle (wake-up of I_PTAT to 1 %, with that offset) | 20 us | 10.5 us | 13.5 us | 8.5 us | pair_offset |
| trim_error_mismatch (five fixed seeds) | 2.5 C | 2.46 C (five seeds from 1.03 to 2.46 C) | | | trim |

The supply bench also prints the dead time of the oscillator and the OTA offset at both supply ends:

| Corner | t_d at 1.6 / 1.95 V | OTA offset at 1.6 / 1.95 V |
|---|---|---|
| tt | 12.8 / 12.1 ns | -1.68 / -1.60 mV |
| ss_cold | 22.6 / 20.4 ns | -1.93 / -1.87 mV |
| ff_hot | 3.9 / 3.2 ns | -1.75 / -1.53 mV |

In power-down at ff_hot the core takes 0.10 nA, the offset reference 0.21 nA, the subtractor 6.7 nA and the
oscillator 7.3 nA.

The core's start-up places its large gates near their final levels from replicas of a bounded start-up
current, so the controller finds the oscillator running when it checks, 12.8 to 25.6 us after enable, and the
conversions read their own periods. The core still wakes too slowly for the 10 us row at ss_cold and for the
1 us supply ramp (``doc/notes/core_wakeup.rst``, four recorded attempts). After a two-point trim the part at
ff_hot reads 4.27 C off at 125 C, where I_OSC turns up and the trim model departs from the circuit
(``doc/notes/curvature.rst``).

The spec check of that CI run took 5500 s of wall time on 8 cores. The time of each bench, summed over its
runs as the wall time of each run while the runs shared the cores, was: conversion_fine 79.5 minutes (one
run), resolution 78.0 (nine corner and supply points), conversion 74.6 (three corners), trim 72.1 (three
corners and five mismatch seeds), active 37.9, startup 11.3, supply 6.8, sweep 5.2, mismatch 1.9 (30 seeds),
pair_offset 1.7, and under a minute each for charged_enable, wakeup, powerdown, stability and logic. That is
about 370 CPU-minutes against the budget of 150, which stands in `signoff/pending`. The planted start-up
fault ran after the spec check, took 291 s and was caught, and the whole `make test` took 5803 s.

## Building and testing

```
make          # netlists the leaf schematics, draws the core's layout and runs a whole-circuit conversion at tt
make test     # the script tests, then signoff run on each configuration in signoff/
```

`make test` needs the project's sign-off tool, `signoff`, on the PATH, with ngspice (XSPICE and d_cosim),
xschem, Magic, netgen, KLayout's Python module, Icarus Verilog, Yosys and the SKY130 PDK under `PDK_ROOT`.
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which lists every row, cell and fault that is not met or
not built yet. signoff starts its runs in the order of the rows, so `make test` gives it sixteen at once
(`SIGNOFF_JOBS`), which starts the fine conversion, the longest run, with the first.

## Design

The leaf SPICE in `spice/leaf/` is the edited source of each leaf, with the reason for each size beside the
device, and the sizing equations are in the leaves' notes in `doc/notes/`. `xschem/typeout.py` types each leaf
out as an xschem schematic in `xschem/`, and `make` netlists the schematics into `build/`.
`spice/thermo_afe.spice` wires the four leaves together, and `spice/fosse_thermo.spice` adds the controller,
which runs in Icarus through ngspice's d_cosim in the whole-circuit benches. `rtl/thermo_ctrl.sv` is the
controller, and `rtl/synth.tcl` maps it onto sky130_fd_sc_hd for the transistor-level active-current bench.

The core is drawn by `layout/thermo_core.tcl`, one Magic script with every device size in a table at its top,
which places the kit's device cells in rows and joins them with straight wires (`doc/notes/thermo_core_layout.rst`,
picture in `doc/thermo_core_layout.png`). The D1/D2 pair and its sink are equal units interleaved about a common
centroid, the mirrors and the peaking pair are common-centroid arrays with dummies, and R_b and R_p are 13 and
20 equal res_high_po segments interleaved in one block. `signoff/thermo_core.toml` holds its DRC, LVS, the
planted fault mirror_unit_open and the start-up row core_start on the extraction. The whole-circuit
configuration runs the core's schematic with the wire loads of this layout lumped to vss
(`spice/thermo_core_wire_loads.spice`, written by `scripts/wire_loads.py`), because the extraction made the
whole-circuit decks too slow for CI (`signoff/pending`).

The core's output iptat is 2.5 times I_REF, from five units of the I_REF mirror, and not a copy of the
translinear cell's output. At the loop's operating point both are ηkT/qR_b times a fixed factor, so they follow
the same law, and the I_REF mirror is larger and faster than a copy of the 28 nA translinear output would be.
A ×15 mirror from that output had a time constant of about 11 us and about 1 % of mismatch a device in block
runs (`doc/notes/thermo_core.rst`). The core's start-up re-arms whenever the peaking output carries no
current while en_a is high, so the core starts from any zero-current state, not only after a power-down.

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
