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

Every whole-circuit bench in `signoff/fosse_thermo.toml` simulates the core's extraction, with its parallel
units merged. The figures below come from one clean-clone run of `.ci/run` of c8fbdbc (empty HOME,
../shared beside it, 8 cores), read from its run folders. `signoff run signoff/fosse_thermo.toml` ended
SIGNOFF FAIL there, because the pair-offset bench found the merged D2 units as one instance and stopped, and
the active bench printed no figure (below). The bench fix was then run alone at each corner with
`signoff sim` (rows marked so). Nothing is signed off while rows stand in `signoff/pending`.

`signoff run signoff/thermo_core.toml` ended SIGNOFF PASS in that run: Magic's and KLayout's DRC with zero
errors, LVS matched, the planted fault mirror_unit_open caught by LVS, and core_start met on the extraction
at every corner. The planted faults startup_open, window_off_by_one and trim_bits_reversed were caught.

| Row (extracted core) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model_error (model) | 2.5 C | 0.65 C | 0.95 C | 0.72 C |
| model_agreement (model against transistors) | 0.5 C | **0.60 C** | **0.50 C** | 0.40 C |
| trim_error (gain and offset codes) | 2.5 C | 0.56 C (57, 38) | 0.45 C (103, 32) | 0.95 C (14, 43), for these codes (below) |
| trim_error_mismatch (own, 5 seeds at tt) | 2.5 C | **seed 2 refused**, others 0.28 to 0.56 C | | |
| resolution_fast, resolution_fine | 1 C, 0.25 C | 0.41, 0.10 C | 0.51, 0.13 C | 0.30, 0.07 C |
| monotonic (least step, 1.6 and 1.95 V) | 1 count | 12.6, 12.5 | 9.8, 9.9 | 16.4, 16.7 |
| conversion_time | 450 us | 435.4 us | 435.4 us | 435.4 us |
| conversion (count against own periods) | 2 counts | 0.55 | 0.23 | 0.50 |
| conversion_fine | 2 counts | 0.17 | | |
| nonlinearity δ of I_OSC | 2 % | 0.74 % | 0.83 % | 0.97 % |
| supply_shift | 1 C | 0.63 C | 0.55 C | 0.86 C |
| wakeup | 10 us | | **26.3 us** | |
| startup_1us, startup_1ms | 1 | **0**, 1 | 1, 1 | 1, 1 |
| untrimmed_spread (σ/mean of the core's I_PTAT at 27 C, 30 samples) | 2 % | 1.98 % | | |
| active_current | 25 uA | **no figure** | | |
| powerdown_current | 100 nA | | | 14.3 nA |
| stability (phase margin), charged_enable_edges | 45 deg, 5 edges | 75.5 deg, 10 | 73.8 deg, 9 | 79.7 deg, 11 |
| pair_offset_shift, pair_offset_settle (own, `signoff sim`) | 5 %, 20 us | 0.98 %, 13.8 us | 1.93 %, **20.7 us** | 0.18 %, 16.2 us |
| logic_bench, logic_reset | 0 | 0, 0 | | |
| flow (violations, setup and hold slack) | 0, ≥ 0 | 0, 76.7 ns, 0.135 ns | | |

The rows in bold are missed and stand in `signoff/pending`. At ff_hot the trim_error figure holds for the
codes of that run: neighbouring codes, which the trim procedure can pick from a part's counts as well, leave a
larger error at 125 C, because the hot-end upturn of I_OSC lies above the upper trim temperature, so
trim_error_stretch (1.5 C) at ff_hot is not met by every trim. untrimmed_spread, the σ/mean of the core's
I_PTAT at 27 C, is met at 1.98 % on signoff's seed, but with no margin: over seeds 1, 101 and 202 the
extraction gave 2.29, 1.89 and 1.73 % before the merge. The untrimmed I_OSC spreads several times more: the
mismatch budget puts it at 14.1 % σ/mean at the mid codes and -40 C, against 1.72 % for I_PTAT at 27 C, on the
schematic of 8a2ba05 (`doc/notes/mismatch_budget.rst`), and the offset word reaches about ±1.7 sigma of it
there. startup_1us at tt read 516.96 nA 20 us after the 1 us ramp against 508.56 nA at the end, 1.65 % high.
In the active bench the synthesised controller, simulated as kit cells, reset itself 1.65 us into the
wake-up with no input asking for it, which is an event of the solver in its latches. The bench now prints
its currents only for a conversion that runs through the window, so the row has no figure instead of a low
one (`doc/notes/bench_fixes.rst`). The 24.0 uA of earlier runs most likely came from such a reset, which
put a wake-up burst of the front end into the window.

The gain word was re-centred on a fixed leg of 113 units, so the trim codes moved from 46, 94 and 3 to 57,
103 and 14, and model_agreement at ff_hot went from 1.21 to 0.40 C. The steps that seemed not to add up
came from the reads at the default tolerance, not from the legs (`doc/notes/trim_subtractor.rst`).

A re-size of the core for the wake-up (the I_REF family in strong inversion, a DC start-up) reached 11.1 us at
ss_cold and 1.59 % of spread over 90 samples in block runs on its schematic, but its layout was not redrawn in
time, so it is not in the project (`doc/notes/core_wakeup.rst`). The mismatch budget of the landed front end
is in `doc/notes/mismatch_budget.rst`.

### CI time

The budgets are 60 minutes of wall time on 8 cores and 150 CPU-minutes for `make test`. The last clean-clone
run, of 99f479a (empty HOME, ../shared beside it, 8 cores), took 2764 s for `make test` and 353 CPU-minutes
(user and system time of `.ci/run`, read by /usr/bin/time), so it met the wall-time budget and missed the CPU
budget, and cpu_budget stands in `signoff/pending`. That commit changed documents and the datasheet's table
writer only. It ended SIGNOFF OPEN for fosse_thermo, every failure on the pending list, and SIGNOFF PASS for
thermo_core. Its run folder gave the same electrical table and plots as the run of c8fbdbc, byte for byte,
apart from the pair-offset rows, which it read as 0.98, 1.93 and 0.18 % and 13.8, 20.74 and 16.2 us at tt,
ss_cold and ff_hot. Why it took 2764 s and 353 CPU-minutes against 4359 s and 541 for c8fbdbc on the same
benches was not looked into, and its CPU was not split by bench. The run of c8fbdbc took: resolution 128, trim
99, model 83, conversion_fine 61, conversion 61, active 41, supply 22, flow 7, mismatch 7, sweep 6, startup 4,
core_start 4, the fault startup_open 4, and 3 or less for every other bench. The fault trim_bits_reversed took
0.1, since all of its transistor reads were copies of the model bench's. The CPU per bench is the user and
system time of every process of the run, sampled from /proc every second and summed by run folder. A CI run of
an earlier commit with the same extracted core did not finish within CI's 120 minutes, so on a machine slower
than this one `make test` can run past CI's limit.

On this machine, with all eight cores busy, a front-end read costs about one and a half times its CPU on an
idle machine, so the per-bench figures are of a loaded run. What brought the run down from the earlier ones
(`doc/notes/conversion_runtime.rst`, `doc/notes/bench_fixes.rst`):

- The core's extraction with its parallel units merged, 28.9 s of CPU for a trim read at tt against 44.7 s
  for Magic's netlist as written (idle machine), with the same figures.
- Runs of identical decks shared between the benches of one `make test`.
- Every front-end read starts Newton from an operating point of its own corner and a nearby temperature, so
  none takes the 60 us transient operating point.
- The controller's clock is a digital node made by XSPICE's `d_osc`, so its edges no longer cut the analog
  step.
- The start-up bench's 1 ms ramp runs with a 10 uV node tolerance and a 1 us step limit, and each ramp runs in
  a deck of its own, side by side.
- The trim, resolution and model runs, chains of short reads, run at nice 10, so that the single long runs are
  not starved by them.

The longest single runs are the fast and fine conversions, 435 and 1690 us of whole-circuit transistor
simulation. The chains of reads (eight trims of 33 reads, nine resolution runs of 34 reads, three model
benches) set the end of the run, since they run at nice 10 until the single runs are done.

## Building and testing

```
make          # netlists the leaf schematics, draws the core's layout and runs a whole-circuit conversion at tt
              # at the mid trim codes, so its untrimmed_degc is a reading before trim
make test     # the script tests, then signoff run on each configuration in signoff/
```

`make test` needs the project's sign-off tool, `signoff`, on the PATH, with ngspice (XSPICE and d_cosim),
xschem, Magic, netgen, KLayout's Python module, Icarus Verilog, Yosys and the SKY130 PDK under `PDK_ROOT`.
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which lists every row, cell and fault that is not met or
not built yet. `make test` lets signoff start forty runs at once (`SIGNOFF_JOBS`) and lets the kernel share the
cores among them, because signoff starts its runs in the order of the rows and the longest ones come late in
that order. The two configurations run side by side, and their logs are printed when both are done. Inside
one `make test` the command benches share runs of identical decks (the trim's reads in the trim and model
benches and in the fault trim_bits_reversed, and the resolution runs that two supply corners ask for with the
same deck) through `scripts/ngspice_run.py`, keyed by the text that ngspice reads. The store is emptied
before each `make test`. One bench at one corner runs as `signoff sim signoff/fosse_thermo.toml BENCH --corner tt`.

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
planted fault mirror_unit_open and the start-up row core_start on the extraction. thermo_core has its layout
key in `signoff/fosse_thermo.toml` as well, so every whole-circuit bench simulates the extracted core. There it
takes Magic's extraction, as `signoff extract` writes it, with the units that share all four nets, size and
junctions merged into one instance by `scripts/merge_parallel.py` (131 transistor instances in place of 223,
the same circuit and wiring), which takes about a third off every front-end run.

`make time-constants` (not part of CI) reads the capacitance, the driving conductance and the time constant of
every first-order node from enable to I_OSC at ss_cold and 1.6 V (`doc/notes/thermo_core.rst`, section Time
constants of the wake-up).

`make mismatch-budget` (not part of CI) moves the threshold of each device of the core, offset_ref and the
subtractor alone by its own sigma and reads I_PTAT at 27 C and I_OSC at -40 C; the table and its agreement with
the sampled spread are in `doc/notes/mismatch_budget.rst`.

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
