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

No whole CI run of this revision has finished, so nothing here is signed off and the figures below come from
single benches, each run once with `signoff sim` at the corner named (see CI time below). The figures of the first
whole circuit, from its own CI run, are in the history of this file.

The core is drawn and checked in its own configuration. `signoff run signoff/thermo_core.toml` ended SIGNOFF
PASS: Magic's and KLayout's DRC with zero errors, LVS matched, the planted fault mirror_unit_open caught by
LVS, and core_start met on the extraction at every corner:

| thermo_core, extracted | tt | ss_cold | ff_hot |
|---|---|---|---|
| core_start.ok (limit 1) | 1 | 1 | 1 |
| enable from power-down to 1 % of I_PTAT | 13.9 us | 17.0 us | 14.1 us |
| start from the zero-current state with en_a high | 14.5 us | 17.5 us | 13.9 us |
| I_PTAT | 506 nA | 362 nA | 741 nA |
| area | 86,400 um² | | |

Figures of the whole circuit from single runs of this revision. "Loaded" is the core's schematic with the wire
loads of its layout, as the whole-circuit configuration now runs it, and "extracted" is the drawn core:

| Row | Limit | Figure | Corner | Core |
|---|---|---|---|---|
| trim_error | 2.5 C | 0.56 C (codes 46 and 39, t_d 7.9 ns, 924 CPU-seconds for the 33 runs) | tt | loaded, with the nodesets |
| trim_error | 2.5 C | 0.56 C (codes 43 and 38, t_d 7.5 ns) | tt | extracted |
| trim_error | 2.5 C | 1.13 C | ss_cold | loaded, from the first stopped CI run |
| resolution_fast, resolution_fine | 1 C, 0.25 C | 0.38 C, 0.096 C (15 CPU-minutes a run) | tt | loaded, with the nodesets |
| monotonic (least rise for 5 C at 1.6, 1.8 and 1.95 V) | 1 count | 13.3, 13.0 and 13.2 | tt | loaded, with the nodesets |
| startup_1us, startup_1ms | 1 | 1 and 1 | tt, ss_cold | loaded |
| startup_1us | 1 | 1 (I_PTAT 0.10 % from final 20 us after the ramp) | ff_hot | loaded |
| wakeup | 10 us | **28.1 us** | ss_cold | loaded |
| nonlinearity δ of I_OSC | 2 % | 0.73, 0.86 and 0.83 % | tt, ss_cold, ff_hot | loaded, from the second stopped CI run (43bce2b) |
| nonlinearity δ of I_OSC | 2 % | 0.99 % | ff_hot | extracted, earlier gain word |
| stability (phase margin) | 45 deg | 75.5, 73.7 and 79.7 deg | tt, ss_cold, ff_hot | schematic |
| pair_offset_shift, pair_offset_settle (own rows) | 5 %, 20 us | 0.95 %, 14.0 us | tt | extracted, earlier gain word |

The crossings of the corner ranges are in `doc/notes/crossings.rst`, where every block met its row.

### CI time

The first whole circuit's CI took 351 to 370 CPU-minutes and 92 to 97 minutes of wall time on 8 cores, against
budgets of 150 CPU-minutes and 60 minutes. KLU, a breakpoint-free clock in the active bench and operating points
that skip the failing steps took about a sixth off (`doc/notes/conversion_runtime.rst`). The circuits of this
revision then made the benches slower, because Newton, gmin and often source stepping failed at most
temperatures and most runs started from a transient operating point, which must run 60 us to settle. A
front-end run at ff_hot took 60 to 100 CPU-seconds, and a whole CI run was stopped after 28 minutes with the
resolution runs at ff_hot at 4 of their 34 temperatures. The front end's operating point now starts from the
running state at tt as nodesets, which brought single reads at ff_hot and tt to 15 and 22 CPU-seconds
(`doc/notes/bench_fixes.rst`). A whole CI run with that change was started in a clean clone and had not
finished when these figures were written. After 16 minutes its resolution runs at ff_hot were at 4 of their
34 temperatures, because the front end's transient itself now costs about 4 to 5 CPU-seconds a microsecond
of simulated time there, against about 0.5 to 1 in the first whole circuit's resolution runs. In one read at
ff_hot the lumped wire loads of the layout account for 40 % of that (44 against 62 CPU-seconds), and the
rest is not traced yet. The CI budget stands in `signoff/pending`.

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
(`SIGNOFF_JOBS`), which starts the fine conversion, the longest run, with the first, and
`scripts/favour_fine.sh` gives every other ngspice run of the sign-off nice 10, so that the fine conversion keeps
a whole core. The two configurations run side by side, and their logs are printed when both are done.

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
