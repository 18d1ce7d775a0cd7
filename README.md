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

The figures below come from a clean-clone run of `.ci/run` on 6268206 (8 cores, empty HOME), read from its
run logs. That run had not ended when they were written (see CI time). The whole-circuit configuration simulates the core's schematic with the wire loads of its layout
lumped to vss ("loaded" below), and the core's own configuration simulates its extraction. Nothing is signed
off while rows stand in `signoff/pending`.

`signoff run signoff/thermo_core.toml` ended SIGNOFF PASS: Magic's and KLayout's DRC with zero errors, LVS
matched (191 devices and 6 ports), the planted fault mirror_unit_open caught by LVS, and core_start met on the
extraction at every corner. The enable and start times below are from `signoff sim` runs of the same bench:

| thermo_core, extracted | tt | ss_cold | ff_hot |
|---|---|---|---|
| core_start.ok (limit 1) | 1 | 1 | 1 |
| enable from power-down to 1 % of I_PTAT | 13.9 us | 17.0 us | 14.1 us |
| start from the zero-current state with en_a high | 14.5 us | 17.5 us | 13.9 us |
| I_PTAT | 506 nA | 362 nA | 741 nA |
| area | 86,365 um² | | |

The whole circuit, loaded core, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| trim_error | 2.5 C | 0.56 C | 1.13 C | 1.55 C |
| trim_error_stretch (printed) | 1.5 C | 0.56 C | 1.13 C | **1.55 C** |
| trim_error_mismatch (own, 5 seeds) | 2.5 C | worst 1.03 C (0.62, 0.69, 0.42, 0.73, 1.03) | | |
| trim codes (gain, offset), t_d | | 46, 39, 8.1 ns | 94, 35, 6.9 ns | 3, 44, 9.1 ns |
| resolution_fast | 1 C | 0.383 C | 0.481 C | 0.286 C |
| resolution_fine | 0.25 C | 0.096 C | 0.120 C | 0.071 C |
| monotonic, least rise for 5 C at 1.6 and 1.95 V | 1 count | 13.2, 13.2 | 10.4, 10.4 | 17.5, 17.5 |
| conversion_time | 450 us | 435.4 us | 435.4 us | 435.4 us |
| conversion (count against own periods) | 2 counts | 0.25 | 0.79 | 0.54 |
| conversion_fine | 2 counts | outside CI (below) | | |
| nonlinearity δ of I_OSC | 2 % | 0.73 % | 0.86 % | 0.83 % |
| supply_shift | 1 C | 0.65 C | 0.54 C | 0.84 C |
| wakeup | 10 us | | **28.1 us** | |
| startup_1us, startup_1ms | 1 | 1, 1 | 1, 1 | **does not finish** (below) |
| untrimmed_spread (σ/mean, 30 seeds) | 2 % | 1.42 % | | |
| active_current | 25 uA | 16.8 uA (front end 11.2, controller 5.5) | | |
| powerdown_current | 100 nA | | | 14.4 nA |
| powerdown_stretch (printed) | 20 nA | | | 14.4 nA |
| stability (phase margin, biased from the core) | 45 deg | 75.5 deg | 73.8 deg | 79.7 deg |
| charged_enable_edges (own) | 5 edges | 10 | 9 | 11 |
| pair_offset_shift (own) | 5 % | 0.94 % | 4.55 % | 2.61 % |
| pair_offset_settle (own) | 20 us | 10.8 us | **37.4 us** | **22.5 us** |
| logic_bench, logic_reset | 0 | 0, 0 | | |

The rows in bold are missed and stand in `signoff/pending` with the rows not built yet (the model, the
controller's flow and the datasheet). The wake-up and the pair-offset settling wait for the core's re-size in
the plan's wake-up section. Earlier figures on the extracted core, from `signoff sim` runs with an earlier
gain word: trim_error 0.56 C at tt, δ 0.99 % at ff_hot, pair-offset shift 0.95 % and settling 14.0 us at tt.

The crossings of the corner ranges are in `doc/notes/crossings.rst`, where every block met its row.

### CI time

The first whole circuit's CI took 351 to 370 CPU-minutes and 92 to 97 minutes of wall time on 8 cores, against
budgets of 150 CPU-minutes and 60 minutes. This revision's circuit costs more a simulated microsecond (388
devices and 1974 equations in the front end, 1.2 ms a Newton iteration), and at ss and ff most front-end runs
fell back to a 60 us transient operating point, so two earlier clean-clone runs were stopped far from the end.

Each front-end read now starts Newton from an operating point of its own corner and a nearby temperature
(`doc/notes/bench_fixes.rst`), and the fine conversion and the start-up ramps run outside CI. A clean-clone run
of 8559dd1 (still holding both) and one of 6268206 were made. The second had used 571 CPU-minutes at 100
minutes, when these figures were written, with every run done but the start-up run at ff_hot, which crawled
toward its 60-minute time-out (near 125 minutes). The runs that decide its length started late in signoff's row
order: the start-up runs after 50 minutes and the active-current run after 60. Its CPU a bench, read from /proc
while it ran (CPU-minutes, all corners and samples together):

| Bench | CPU-min | Bench | CPU-min |
|---|---|---|---|
| conversion (3 corners) | 171 (ss_cold 43, tt 56, ff_hot 72) | resolution (9 runs) | 157 |
| trim (3 corners and 5 seeds at tt) | 134 | startup (ff_hot not finished) | 35 |
| supply | 20 | active | 27 |
| sweep, mismatch, pair offset | 5 each | core_start (thermo_core) | 3 |

The rest (wake-up, stability, powerdown, charged enable, logic) took a minute or less each. The CI is far over
its 150 CPU-minute budget, which stands in `signoff/pending` with the attempts in
`doc/notes/conversion_runtime.rst`. The committed configuration differs from that run in two ways. The start-up
bench is out of CI, and forty runs start at once with 110-minute time-outs in place of sixteen with the
conversions favoured, because the longest runs came late in signoff's row order. With about 550 CPU-minutes of
work on 8 cores that should end near 75 minutes. No whole CI run of the committed configuration has been made,
so its wall and CPU times are not recorded yet.

## Building and testing

```
make          # netlists the leaf schematics, draws the core's layout and runs a whole-circuit conversion at tt
make test     # the script tests, then signoff run on each configuration in signoff/
```

`make test` needs the project's sign-off tool, `signoff`, on the PATH, with ngspice (XSPICE and d_cosim),
xschem, Magic, netgen, KLayout's Python module, Icarus Verilog, Yosys and the SKY130 PDK under `PDK_ROOT`.
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which lists every row, cell and fault that is not met or
not built yet. `make test` lets signoff start forty runs at once (`SIGNOFF_JOBS`) and lets the kernel share the
cores among them, because signoff starts its runs in the order of the rows and the longest ones come late in
that order. The two configurations run side by side, and their logs are printed when both are done. One bench
at one corner runs as `signoff sim signoff/fosse_thermo.toml BENCH --corner tt`.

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
