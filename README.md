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

The figures below come from a clean-clone run of `.ci/run` on 98d0fa2 (8 cores, empty HOME), read from its
run folder. The whole-circuit configuration simulates the core's schematic with the wire loads of its layout
lumped to vss ("loaded" below), and the core's own configuration simulates its extraction. Nothing is signed
off while rows stand in `signoff/pending`. The datasheet (`doc/datasheet.rst`) has the same figures in its
electrical table, with plots.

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

`signoff run signoff/fosse_thermo.toml` ended SIGNOFF OPEN: 24 of 27 spec items met, and the three planted
faults caught. The whole circuit, loaded core, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model_error (real-number model, -40 to 125 C every 5 C) | 2.5 C | 0.78 C | 0.93 C | 0.75 C |
| model_error_stretch (printed) | 1.5 C | 0.78 C | 0.93 C | 0.75 C |
| model_agreement (model against transistors, -40, 27 and 125 C) | 0.5 C | 0.20 C | 0.30 C | **0.81 C** |
| trim_error | 2.5 C | 0.56 C | 1.13 C | 1.55 C |
| trim_error_stretch (printed) | 1.5 C | 0.56 C | 1.13 C | **1.55 C** |
| trim_error_mismatch (own, 5 seeds) | 2.5 C | worst 1.03 C (0.62, 0.69, 0.42, 0.73, 1.03) | | |
| trim codes (gain, offset), t_d | | 46, 39, 8.1 ns | 94, 35, 6.9 ns | 3, 44, 9.1 ns |
| resolution_fast | 1 C | 0.383 C | 0.479 C | 0.286 C |
| resolution_fine | 0.25 C | 0.096 C | 0.120 C | 0.071 C |
| monotonic, least rise for 5 C at 1.6 and 1.95 V | 1 count | 13.2, 13.2 | 10.4, 10.4 | 17.5, 17.5 |
| conversion_time | 450 us | 435.4 us | 435.4 us | 435.4 us |
| conversion (count against own periods) | 2 counts | 0.31 | 0.78 | 0.18 |
| conversion_fine | 2 counts | 0.15 | | |
| nonlinearity δ of I_OSC | 2 % | 0.73 % | 0.86 % | 0.83 % |
| supply_shift | 1 C | 0.65 C | 0.54 C | 0.84 C |
| wakeup | 10 us | | **28.1 us** | |
| startup_1us, startup_1ms | 1 | 1, 1 | 1, 1 | 1, 1 |
| untrimmed_spread (σ/mean, 30 seeds) | 2 % | 1.42 % | | |
| active_current | 25 uA | 17.2 uA (front end 11.2, controller 5.9) | | |
| powerdown_current | 100 nA | | | 14.4 nA |
| powerdown_stretch (printed) | 20 nA | | | 14.4 nA |
| stability (phase margin, biased from the core) | 45 deg | 75.5 deg | 73.8 deg | 79.7 deg |
| charged_enable_edges (own) | 5 edges | 10 | 9 | 11 |
| pair_offset_shift (own) | 5 % | 0.94 % | 4.55 % | 2.61 % |
| pair_offset_settle (own) | 20 us | 10.8 us | **37.4 us** | **22.5 us** |
| logic_bench, logic_reset (180 checks around the model; reset) | 0 | 0, 0 | | |
| flow_violations, setup and hold slack (slow and fast corners) | 0, ≥ 0 ns, ≥ 0 ns | 0, 76.7 ns, 0.135 ns | | |

The rows in bold are missed and stand in `signoff/pending`. The planted faults startup_open (start-up rows),
window_off_by_one (logic bench) and trim_bits_reversed (model_error, 53.6 C at tt with the patch in a
`signoff sim`) were caught. The wake-up and the pair-offset settling wait for the core's re-size in the plan's
wake-up section. The model misses its agreement at ff_hot because the gain word does not add up leg by leg at
the code that part trims to (`doc/notes/model.rst`). Earlier figures on the extracted core, from `signoff sim`
runs with an earlier gain word: trim_error 0.56 C at tt, δ 0.99 % at ff_hot, pair-offset shift 0.95 % and
settling 14.0 us at tt. A clean-clone run of 9145fac, with the extracted core in the whole circuit, failed
startup_1us at tt, untrimmed_spread (2.29 %) and one seed of trim_error_mismatch, which are not met on the
drawn core yet (`doc/notes/thermo_core_layout.rst`).

The crossings of the corner ranges are in `doc/notes/crossings.rst`, where every block met its row.

### CI time

The budgets are 60 minutes of wall time on 8 cores and 150 CPU-minutes for `make test`. A clean-clone run of
`.ci/run` on 98d0fa2 (8 cores, empty HOME) took 3111 s of wall
time for `make test`, within the 60 minutes, and 342 CPU-minutes, over the 150, so cpu_budget stands in
`signoff/pending`. The CPU is the user and system time of every process of the run, read from /proc every 5 s,
so processes shorter than that are left out. For its first 41 minutes it shared the machine with a
`signoff sim` of the model bench on a patched copy (two ngspice runs at a time, nice 10). The sign-off of `signoff/fosse_thermo.toml` spent 2620 s on its
rows and 472 s on its three faults, which signoff runs after the rows. CPU a bench (CPU-minutes, all corners
and samples together):

| Bench | CPU-min | Bench | CPU-min |
|---|---|---|---|
| resolution (9 runs) | 76 | trim (3 corners and 5 seeds at tt) | 69 |
| model (3 corners) | 45 | conversion (ss_cold 5, tt 9, ff_hot 19) | 33 |
| fault trim_bits_reversed | 29 | conversion_fine (tt) | 27 |
| active | 27 | supply | 14 |
| startup, and the fault startup_open | 5 and 5 | flow | 3 |

The rest (sweep, mismatch, pair offset, core_start, wake-up, stability, powerdown, charged enable, logic) took
3 CPU-minutes or less each. An earlier clean-clone run, of 55dfd61, took 5985 s and 562 CPU-minutes, and
shared the machine for its first 59 minutes with an ngspice run of another clean-clone run. Since then the
start-up bench runs each ramp in a deck of its own, so the idle copy of the front end no longer costs half of
each matrix load (`doc/notes/bench_fixes.rst`).

What brought the run down from the earlier ones (`doc/notes/conversion_runtime.rst`,
`doc/notes/bench_fixes.rst`):

- Every front-end read starts Newton from an operating point of its own corner and a nearby temperature, so
  none takes the 60 us transient operating point.
- The controller's clock is a digital node made by XSPICE's `d_osc`, so its edges no longer cut the analog
  step. Run alone with `signoff sim`, the fast conversions took 7, 17 and 37 CPU-minutes at ss_cold, tt and
  ff_hot, where an earlier clean-clone run had used 43, 56 and 72, and the fine conversion (59 alone) is back
  in CI.
- The start-up bench's 1 ms ramp runs with a 10 uV node tolerance and a 1 us step limit. At ff_hot it had
  crawled below 0.2 V of supply. Each ramp runs in a deck of its own, side by side.
- The trim, resolution and model runs, chains of short reads, run at nice 10, so that the single long runs are
  not starved by them.

The longest single run is the fine conversion, 1690 us of whole-circuit transistor simulation, and the front
end costs 1.2 ms a Newton iteration (388 devices, 1974 equations). The trim, resolution and model benches, about
190 CPU-minutes together, are chains of such front-end reads at every temperature, code and seed that their
rows name.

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
which runs in Icarus through ngspice's d_cosim in the whole-circuit benches. There the 10 MHz clock enters the
controller as digital events, since it comes from the chip's digital domain and feeds only flops
(`doc/notes/conversion_runtime.rst`). `rtl/thermo_ctrl.sv` is the controller, and `rtl/synth.tcl` maps it
onto sky130_fd_sc_hd for the transistor-level active-current bench. `flow/run_flow.sh` takes the controller
through the stock OpenROAD flow on sky130hd at the slow and fast corners (`doc/notes/flow.rst`).

The core is drawn by `layout/thermo_core.tcl`, one Magic script with every device size in a table at its top,
which places the kit's device cells in rows and joins them with straight wires (`doc/notes/thermo_core_layout.rst`,
picture in `doc/thermo_core_layout.png`). The D1/D2 pair and its sink are equal units interleaved about a common
centroid, the mirrors and the peaking pair are common-centroid arrays with dummies, and R_b and R_p are 13 and
20 equal res_high_po segments interleaved in one block. `signoff/thermo_core.toml` holds its DRC, LVS, the
planted fault mirror_unit_open and the start-up row core_start on the extraction. The whole-circuit
configuration runs the core's schematic with the wire loads of this layout lumped to vss
(`spice/thermo_core_wire_loads.spice`, written by `scripts/wire_loads.py`). A clean-clone run with the
extraction in its place took 4335 s, and startup_1us at tt, untrimmed_spread and one seed of the trim with
mismatch failed there (`doc/notes/thermo_core_layout.rst`, `signoff/pending`).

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
oscillator periods in its last 128 cycles, or more than 64 cycles pass without a period in the window, the count
reads 16383, which reads hot. A core that stops in the window's last 64 cycles is not seen, and its count is
short by up to 10 at 1.5 MHz.

`model/thermo_model.sv` is a real-number model of the front end: the oscillator's period is
C·V_TH / I_OSC + t_d, with I_OSC from polynomials fitted to sweeps of the part and trim legs read at both trim
temperatures. It runs with the controller in Icarus. The model bench (`scripts/model_bench.py`) fits it to the
transistors at each corner, trims it with `scripts/trim.py` from its own counts and reads it over -40 to 125 C in
5 C steps, and then trims the transistors in the same run and compares the two at -40, 27 and 125 C
(`doc/notes/model.rst`). The controller's testbench runs around the model's oscillator with parameters fitted
at tt (`benches/logic/thermo_model_tt.params`, written by the model bench).

The datasheet is `doc/datasheet.rst`. `python3 scripts/plots.py RUN_FOLDER --run-name "..."` makes its plots and
electrical table in `doc/datasheet/` from a sign-off run folder of `signoff/fosse_thermo.toml`. The trim
procedure is in `doc/trim.rst` and `scripts/trim.py`. The design review and the runs that cover its
findings are in `doc/design_review.rst`, and each design failure met on the way has a note in `doc/notes/`.
