# ninring

ninring is a self-calibrating 480 MHz ring VCO for the system-clock PLL of a SKY130 microcontroller. The ring has three pseudodifferential delay cells, and a 4-bit binary-weighted MIM bank on every ring node sets its coarse band. At every reset a successive-approximation search counts prescaled ring edges against the 40 MHz reference and picks the band, while a clamp holds the control voltage at one third of the supply. When the search raises done it releases the clamp, so the PLL starts near mid-scale at any corner.

```
                  vctrl ◄──────────────────────────────────────────┐
                    │                                              │
   en ──► ┌─────────┴──────────────┐ p3/n3 ┌───────┐               │
          │ ninring_ring           ├──────►│ d2s   ├──┬──► clk_out │
          │ 3 delay cells, 6 banks │       └───────┘  │            │
          └─────────▲──────────────┘             ┌────▼────┐   ┌───┴────┐
                    │ b[3:0]                     │ TSPC ÷4 │   │ clamp  │
                    │                            └────┬────┘   │ vdd/3  │
  ref ──► ┌─────────┴───────────────────────┐         │        └───▲────┘
rst_n ──► │ ninring_search (SAR, 78 cycles) │◄────────┴─► clk_div4 │ cal
   en ──► │                                 ├──────────────────────┘
          └──────┬────────────┬─────────────┘
                 ▼ done       ▼ fail
```

## Results

The table gives the worst figure of each row of the specification over the corners and temperature
ends that the row runs at, from `signoff run signoff/ninring.toml --release` on a clean clone of commit
ef4215e. Every bench simulates the extracted netlist of the drawn ring core, with the converter,
prescaler and clamp on their schematics. The sign-off tool calls such figures "on the schematic",
because not every block in the deck is drawn. That run had no device bypass, which the benches have
taken since. Bypass moves the start-up and antiphase figures at ss_n40C_1v62 by up to 0.25° and the
others by far less (note on CI time on the extracted core).

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| function_tt, frequency after calibration | 432 to 528 MHz | 487.7 MHz (band 5) | tt_27C_1v80 |
| freq_calibrated | 432 to 528 MHz | 448.8 MHz (band 0); 506.1 MHz at ff_85C_1v98, -40 °C (band 15) | ss_n40C_1v62, -40 °C |
| search_code | at most 1 | 0 | every corner |
| search_time | at most 2 us | 1.931 us | every corner |
| power, transistor circuit | at most 4 mW | 3.39 mW | tt_27C_1v80 |
| duty | 45 to 55% | 51.54% | ss_n40C_1v62, -40 °C |
| tuning_rise | at least 15% | 10.7%, missed | ff_85C_1v98, 85 °C |
| tuning_fall | at least 15% | 8.2%, missed | ss_n40C_1v62, -40 °C |
| band_overlap | at least 0% | 14.8% | ff_85C_1v98, 85 °C |
| start_time | at most 20 ns | 2.10 ns | ss_n40C_1v62 |
| start_phase | at most 10° | 0.53° | ff_85C_1v98 |
| start_time_mismatch, 20 samples | at most 20 ns | 2.12 ns | ss_n40C_1v62 |
| start_phase_mismatch, 20 samples | at most 10° | 2.24° | ss_n40C_1v62 |
| model_agreement | at most 3% | 0.63% | tt_27C_1v80 |
| logic_bench | 0 failures | 0, and 4 listed misses | RTL, Verilator |
| logic_reset | 0 unknown outputs | 0 | RTL, Icarus |
| flow_setup | at least 0 ns | 0.106 ns | routed, ss and ff Liberty, 5% derate |
| flow_hold | at least 0 ns | 0.206 ns | routed, ss and ff Liberty, 5% derate |
| flow_violations | 0 | 0 | routed |
| phase_noise (stretch, an estimate from .noise) | at most -95 dBc/Hz | -114.2 dBc/Hz | ff_85C_1v98 |
| pushing (stretch) | at most 1 %/% | 2.63 %/% | ss_n40C_1v62 |

The project adds rows and a goal of its own. antiphase_lock holds the halves within 10° of antiphase
over the last 50 ns of 200 ns runs at 0.2 and 1.0 V control, on the ideal band and its neighbours, with
20 mismatch samples (worst 2.23° at ss_n40C_1v62), and antiphase_lock_temperature does the same without
mismatch at both ends of the temperature range (worst 0.57°). idle_current holds the supply current with
en low, beyond the clamp divider, to 10 uA (worst 8.45 uA at ff_85C_1v98). logic_power prints the routed
search logic's power over one whole search (0.232 mW, against a 0.3 mW budget line), and the goal
ip_power_mw holds the power row plus that figure to 4 mW (3.62 mW). The logic bench's listed misses are
four runs in which every trial is cleared and band 1 runs between 430 and 432 MHz, where the search can
land just below the 432 MHz edge. Open items, with their best figures, are listed in signoff/pending.

The drawn core (layout/ninring_ring.tcl, 93.7 by 146.1 um) is clean in Magic and KLayout DRC, matches
its schematic in LVS and is extracted for capacitance. Its own configuration, signoff/ring.toml, passes
`signoff run --release` on a clean clone of commit 4aa0c3a, with its start-up row and its planted layout fault.

![Drawn core](doc/layout.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| vctrl | analog in | control voltage from the loop filter, held at vdd/3 while cal is high |
| en | in | enables the ring; the search is held in reset while it is low |
| ref | in | 40 MHz reference |
| rst_n | in | asynchronous reset; the search starts on its release |
| clk_out | out | CMOS clock from the converter on the last stage |
| clk_div4 | out | clk_out divided by 4 |
| done | out | the band is chosen and the clamp is released |
| fail | out | a trial counted fewer than 8 edges; the ring is taken as dead |

## Control gain

The control gain is negative: frequency falls as vctrl rises. Band 6 at tt_27C_1v80 and -40 °C runs at
546.8, 471.7 and 407.1 MHz at vctrl of 0.2 V, vdd/3 and 1.0 V on the extracted core (the tuning bench,
release run of commit ef4215e). Each half's tuning pfet passes charge from a feed node, which a small inverter drives from the
half's own input, through the series load capacitor into the output, and a lower vctrl lets more through.
The tuning branch carries DC while the coupling nfet is still on, about 34 uA a half at tt and
mid-scale, which the ring's power includes.

## Tools and set-up

The sign-off tool `signoff` is required. It runs every bench at every corner of the specification and judges each figure against the specification's limits. Only its last line, SIGNOFF PASS, is signed off; SIGNOFF OPEN means that items listed in signoff/pending are still unmet.

Also required: ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, OpenVAF, Magic, netgen and KLayout, GNU make, g++ and tclsh, and the sky130A kit in `$PDK_ROOT`. The datasheet's plots (`make plots`, outside CI) need Python 3 with venv, into which the target installs matplotlib 3.11.2 for the plot script to import. The tests of that script use python3 alone and run in `make unit`. Magic draws the core and, with netgen and KLayout, is what the sign-off uses for its DRC, LVS and extraction.

Two commands do all the set-up on a fresh machine:

```
make calibrate   # builds the cosimulation library, then the closed-loop calibration at tt_27C_1v80
make test        # builds everything, runs signoff run on each configuration in signoff/, then the unit tests
```

CI runs `bash .ci/run`, which installs what is missing and calls `make test`.

The decks in bench/ also run by hand from the checkout, with the kit's typical models and the ring's
schematic, for example `ROOT=$PWD ngspice -b bench/tuning.sp`. The startup deck probes the bank's bottom
plates by the flat names of the extracted netlist (xring.xbank_p1_bot0), so by hand it needs that
netlist (`signoff extract signoff/ring.toml`, then build/extracted/ninring_ring.spice) in place of
spice/ring.spice. The block decks in bench/blocks/ run from their own folder.
`make tuning-typical` runs the tuning deck at 27 °C, which the sign-off's tuning rows leave out.

## Simulation time

The whole of CI (`bash .ci/run` on a clean clone at commit 1f03209 with an empty HOME, 8 jobs, both
configurations, five planted faults and the unit tests) took 29.2 min of wall time and about 178 CPU-min (the machine's user time over the run).
The rows of the whole circuit took 20.8 min and its planted faults 7.6 min, where the model fault runs the
model bench at three corners with two jobs. Every deck takes the KLU solver and device bypass, and the
calibration's closed loop runs at trtol 2 with a 40 ps step (note on CI time on the extracted core).

Wall time of each bench's runs, one thread per ngspice run, from the file times of that CI run while eight
runs shared the eight cores, so close to each run's CPU time:

| Bench | Runs in the sign-off | Time per run |
|---|---|---|
| calibration, closed loop and forced bands | 7 | 4.7 min, 6.2 min at most |
| tuning, 48 short runs | 6 | 2.1 min |
| startup | 3, and 20 mismatch samples at each corner | 8 s |
| antiphase, ideal band found by forced codes, then its band and neighbours at 0.2 and 1.0 V | 20 mismatch samples at each corner, and both temperature ends | 77 s, 100 s at most |
| idle, 1 s with en low | 3 | 4 to 35 s |
| noise | 3 | 1.2 min, 1.6 min at most |
| pushing | 3 | 0.8 min |
| model, all 16 bands at 0.2, 0.6 and 1.0 V and the chosen band at six more | 3 | 3.8 min |
| logic | 1 | 0.2 min |
| flow | 1 | 2.6 min |

The model_loop bench, which no row uses, takes about 1 min at one corner (`signoff sim` at tt, commit
1f03209), 16 s for the closed loop through the model and 39 s for the transistors up to reset release.
The calibration bench allows 45 min, because a closed loop once took 21 min of wall time on a machine
that was running other benches beside CI.

## Layout of the repository

| Folder | Holds |
|---|---|
| spice/ | one hand-written subcircuit per block |
| rtl/ | the search, its synchronizer and the cosimulation wrapper |
| bench/ | ngspice decks and the Tcl command benches |
| flow/ | the OpenROAD flow configuration and constraints of the search |
| layout/ | the Magic script that draws the ring core, and the script that plots it |
| model/ | the Verilog-A model, its fitter and the fitted card of each corner |
| signoff/ | the sign-off configuration, the copy of the specification's limits, and the pending list |
| tests/ | tests of the project's own measurement code |
| doc/ | design review table, design notes and plots |
