# Lakhv

Lakhv is a self-calibrating 8.0 V program and erase supply for an embedded EEPROM on SKY130. A five-stage charge-transfer-switch pump with native switches on its inner stages charges the output, a capacitive divider scales it down to the 1.2 V reference, and a clocked comparator decides on every cycle of the 5 MHz clock whether the next pump cycle runs. At every power-up a start-up controller in sky130_fd_sc_hd shorts the comparator inputs to the reference, trims the comparator's offset by a binary search on a 5-bit current DAC, and only then releases the pump.

```
            VDDL domain (1.8 V)               |             VDD domain (2.7-3.6 V)                    VOUT (8 V)
 CLK ───────────────┬─────────────────────────┼──► clkdrv ── PHI1/PHI2 (VCLK swing) ──► pump ────────┬──► 40 pF, 10 uA
 RSTN ──► ctrl ─ PEN┼─────────────────────────┼──►  ▲  ▲ VREF  └── ENB (header) ──►                 │
          │  ▲ ─ TRIM[4:0], CAL ──────────────┼──► comp ◄── TAP ◄── divider (C_top / C_bot) ◄─────────┤
          │  └─ CMP (latched decision) ◄──────┼─── comp ── EN ──► clkdrv              ▲ RST           │
          └─ RST ─────────────────────────────┼───────────────────────────────────────┘ (also VOUT discharge)
 VREF 1.2 V ──────────────────────────────────┼──► comp (INN; INP during calibration), clkdrv (VCLK)
```

The flying capacitors swing on a rail VCLK that is made from VREF and held at or below 2.75 V, so every switch and inverter between neighbouring stages stays within the 5.5 V rating and the pump's strength barely depends on VDD. The comparator latches on the falling edge of CLK, after the output transfer of the CLK-high half has settled, and its decision runs or skips the very next cycle.

## Results

The figures below come from the whole sign-off run of `.ci/run` in a fresh clone of commit 88ff932 (`build/signoff/lakhv/spec/values.csv` and each bench's log), unless a row names another run. The pump is the extracted layout in every run (capacitance only). The comparator, divider, level block and clock driver are schematics, and the controller is its synthesised gate netlist co-simulated in Icarus at every corner. With the controller as the kit's transistors the whole generator at tt gives a mean of 8.002 V, ripple 0.223 V and rise 18.1 us (`make typ_transistors` outside CI, with the circuits and controller of commit 88ff932, 55.2 CPU minutes; it exits 1 on the listed p+ forward bias row, 1.005 V, as the co-simulated run does). Both configurations end SIGNOFF OPEN, with only the rows of `signoff/pending` open.

| Row of the specification | Limit | Result | Where | From, every row in the CI run of 88ff932 |
|---|---|---|---|---|
| Whole generator resets, calibrates, pumps and holds | works = 1 | 1 at every corner | all | schematic, extracted pump |
| Mean output over the hold, after trim, 40 pF and 10 uA | 7.84 to 8.16 V | 7.976 to 8.009 V (8.003 V at tt) | ss_cold to ff_cold | schematic, extracted pump |
| Our own row: typical mean within half a ratio-trim step (ratio code 10) | 7.989 to 8.011 V | 8.003 V | tt | schematic, extracted pump |
| Output ripple over the hold, peak to peak | at most 0.4 V | 0.195 to 0.230 V | worst ss_hot | schematic, extracted pump |
| Highest output, first overshoot included | at most 8.6 V | 8.117 V | tt | schematic, extracted pump |
| Rise from release to within 2% of the mean | at most 40 us | 13.1 us | ss_hot | schematic, extracted pump |
| Supply current in regulation | at most 220 uA | 108.7 uA | tt | schematic, extracted pump |
| Comparator offset after trim, 30 samples a corner | at most 2 mV | 1.08 mV | worst of 120 | schematic |
| Comparator offset before trim (printed) | | up to 5.35 mV | ss_hot | schematic |
| Pump open loop under 10 uA | at least 9.5 V | 9.860 V, top node 10.30 V | ss_hot | extracted |
| Our own rows, open loop with the comparator stuck low: top node at most 11 V, every MIM at most 5.0 V | | 10.82 V, 4.67 V (VOUT 10.37 V) | ff_cold | extracted |
| Pump current into 8.0 V (stretch) | at least 25 uA | 32.6 uA | ss_hot | extracted |
| Bias start-up | at most 5 us | 0.07 us | worst | schematic |
| Model against transistors | at most 1% | 0.06 to 0.11% | every corner | model, schematic and extracted pump |
| Controller bench and reset test in Icarus | 0 failures, 0 unknown | 0, 0 | | RTL |
| OpenROAD flow of the controller: violations | 0 | 0 | sky130hd | routed layout |
| Setup and hold slack, slow (ss_100C_1v60), 5% derate | at least 0 | 9.09 ns, 0.214 ns | | routed, extracted |
| Setup and hold slack, fast (ff_n40C_1v95), 5% derate | at least 0 | 9.62 ns, 0.109 ns | | routed, extracted |

The trim step over 30 samples has a mean of 0.86 to 0.90 mV and a sigma of 0.06 to 0.13 mV at the four corners in the CI run of 88ff932, where the comparator is trimmed with REF behind the level string's 270 kOhm, so its mean plus 4.5 sigma is 1.16 to 1.49 mV (worst at ss_cold), within 1.5 mV at every corner but with little room (1.15 to 1.30 mV in the CI run of 12864da, before the level string). A longer run of 100 samples at ss_cold (`signoff sim signoff/lakhv.toml trim --corner ss_cold --samples 100` on commit 12864da, schematic) gives a mean of 0.906 mV and a sigma of 0.124 mV, so 1.47 mV, still within 1.5 mV but with less room than CI's 30 samples show (1.30 mV at ss_cold in the CI run above, 1.31 mV in that of 596f5d5; the review of commit f35f875 gave 1.46 mV over 100 samples). Its largest step is 1.26 mV and its largest residual offset 1.12 mV. The drawn pump (`doc/lakhv_pump_layout.png`) is 73,928 um2, with zero DRC errors, an LVS match and no capm.10 marker. A p+ junction of the extracted pump reaches 0.86 (ss_hot) to 1.07 V (ff_cold) forward during the start-up of the whole generator (CI run above) and 0.48 V (ff_cold) to 0.58 V (ss_hot) with the output held at 8.0 V (n5 over the well of XMO and XWO; pump_load from 30 to 40 us, `signoff sim` on commit 12864da), which is listed in `signoff/pending` after four recorded attempts (`doc/failures.rst`). The schematic pump moves 0.80 pC (ss_cold) to 25.1 pC (tt) into its wells in the first 30 us (pump_load with `--at well_probes=1` on commit 12864da, outside CI); the extracted pump's junction currents cannot be read. The re-reset bench (`doc/crossings.rst`) empties every stage node to under 0.3 mV before the next release. Crossings of the ranges are in `doc/crossings.rst`, and the datasheet is `doc/datasheet.rst`.

![Layout of the pump](doc/lakhv_pump_layout.png)

### Levels

LEVEL[3:0] sets the output to 6.0 V + 0.2 V x LEVEL. The level bench calibrates once at LEVEL 0, releases to 6.0 V, then moves to LEVEL 15 and to LEVEL 10, with 40 us to settle and a 20 us hold at each, under 40 pF and 10 uA with the controller co-simulated (CI run of 88ff932, extracted pump, schematic blocks).

| Level | Limit of the mean | Mean, ss_hot | Mean, ff_cold | Ripple | Peak (limit) |
|---|---|---|---|---|---|
| 6.0 V (LEVEL 0) | 5.88 to 6.12 V | 6.043 V | 6.041 V | 0.250 to 0.302 V | 6.189 V (6.45 V) |
| 9.0 V (LEVEL 15) | 8.82 to 9.18 V | 8.971 V | 8.997 V | 0.167 to 0.193 V | 9.085 V (9.675 V) |
| 8.0 V (LEVEL 10) | 7.84 to 8.16 V | 7.991 V | 8.011 V | 0.196 to 0.230 V | 8.262 V (8.6 V) |

The step from 6.0 to 9.0 V settles within 2% in 7.95 us at ss_hot and 7.35 us at ff_cold, and the fall from 9.0 to 8.0 V in 5.33 and 6.55 us, against 40 us. READY falls at each change and rises 6.75 to 8.35 us after it; after a lower it waits until the discharge has ended, up to the fourth decision below. The top stage node reaches 9.58 V and a MIM 4.06 V over the whole schedule, and every rating row of the bench is met except the p+ forward bias of the start-up (0.86 to 1.09 V, listed in `signoff/pending`). With no load the fall from 9.0 V reaches 2% of 8.0 V in 27.0 us at ss_hot and 7.3 us at ff_cold, and the output settles at 8.131 and 8.074 V, between the trip point and one pump step above it (`levels --at load=0` outside CI, with the circuits, benches and controller exactly as committed in 88ff932; `doc/crossings.rst`). The model (`make model ... LEVEL=n`, `model/sweeps.py` on the level table `model/levels.csv` of `model/characterise.py --levels`, committed in 88ff932, and the LEVEL 10 table of bf24b93, both at ratio code 10) puts every level within 2% at every point of its tables, with means 6.034 to 6.057 V at 6.0 V, 7.982 to 8.018 V at 8.0 V and 8.941 to 9.006 V at 9.0 V at the 18 points of the table (`build/model/level_points.csv`), and all 1000 samples of each yield run within 2% at all three levels. At ss, 2.7 V, -40 C the pump gives only about 13 uA into 9.0 V against the 10 uA load.

The comparator is trimmed at the tap selected at release, and its pair sees 0.8 to 1.2 V of common mode. Over the 30 samples at tt its trimmed offset moves by -0.07 to +0.07 mV between 1.2 and 0.8 V (trim bench, `offset_cm_shift_mv`), and by -1.18 to +1.65 mV at ss_hot, which is 12 mV at VOUT against the 120 mV band of 6.0 V; we budget 1.7 mV for it on top of the 2 mV trimmed offset. The tail keeps 466 mV or more at 0.8 V common mode (bias_start, every corner).

### Hold at 125 C

The divider draws no current, so the output drifts at the leak on TAP over C_top. With the leaks cut at their causes and C_top at 24 stacks, the divider bench (comparator on TAP, `gmin=1e-15`) gives -10.88 mV/ms at ss_hot and -14.98 mV/ms at ff, 2.7 V, 125 C, VDDL 1.6 V, against 16 mV/ms (CI run of 88ff932, schematic), where the divider landed before gave -79.5 and -126 mV/ms. `make hold` runs 2 ms at both points (commit bf24b93): the drift is -10.92 and -15.00 mV/ms, the same over the first and the second ms (`doc/crossings.rst`). The output rises by at most 76 mV over 5 ms, so an 8.0 V write holds within 2% for 9.5 ms at worst and a 9.0 V one for 12.2 ms, but a 6.0 V one for only 4.4 ms at ff, 3.6 V (5.0 ms at tt, 3.6 V; `model/sweeps.py` on the tables at ratio code 10), since the 6.0 V mean sits 35 to 57 mV over the level and its band is 120 mV. That is listed in `signoff/pending`.

What is not met or not built yet stands in `signoff/pending`.

## Blocks

| Block | File | Function |
|---|---|---|
| lakhv | circuits/lakhv.spice | top level, wires the blocks |
| lakhv_clkdrv | circuits/lakhv_clkdrv.spice | VCLK from VREF, level shifters, cycle gating, non-overlapping phases |
| lakhv_pump | circuits/lakhv_pump.spice | five CTS stages (native switches on stages 2 to 4, a normal-threshold switch on stage 1, a PMOS on stage 5), PMOS output transfer, header, stage nodes emptied in reset |
| lakhv_divider | circuits/lakhv_divider.spice | stacked-MIM divider (24 C_top and 149 C_bot stacks), 4-bit ratio trim, T reset switch, reset discharge and the level-lowering sink |
| lakhv_comp | circuits/lakhv_comp.spice | bias, preamplifier, gain stage, 5-bit offset trim, latch; INN on REF |
| lakhv_level | circuits/lakhv_level.spice | 45-unit poly string from VREF, 16-way native switch tree and filter onto REF |
| lakhv_ctrl | rtl/lakhv_ctrl.sv | reset, settle, search, connect and run; LEVEL synchroniser, READY and the sink enable |

## Set-up and use

Two commands do all the set-up on a fresh machine that has the tools below; they install the Python packages themselves:

```
make typ     # the whole generator at 3.3 V and 27 C: reset, calibration, 40 pF pumped to 8.0 V, 20 us hold
make test    # unit tests and the whole sign-off, as CI runs them
```

`make corners` repeats the whole-generator run at every corner and `make mc` runs the trim search over 30 mismatch samples at every corner. `make layout` draws the pump (`layout/lakhv_pump.py`, KLayout's Python module), runs the kit's capm.10 rules on it and signs it off through `signoff/lakhv_pump.toml`. `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and process ranges, and the bench `release`, which times PEN against the clock driver's latch at release with the fastest logic (`doc/crossings.rst`). `make model VDD=2.7 TEMP=125 LOAD=10e-6 LEVEL=0` (CORNER optional, tt by default; LEVEL 10 by default) runs the block benches at that point and prints the model's mean, ripple and rise at that level. `make flow` runs the controller through the stock OpenROAD flow in `build/flow`. `python3 model/characterise.py` makes the model's parameter table `model/parameters.csv`, and `python3 model/sweeps.py` the supply and temperature sweeps, the 1000-sample yield and the longest hold at 125 C. `doc/plots.py` makes the datasheet's curves.

The project needs ngspice (with the d_cosim code model and its Icarus bridge), Yosys (with read_slang), Icarus Verilog, KLayout's Python module, Magic and Netgen, the SKY130 PDK under `PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off command installed on this machine. `signoff run signoff/lakhv.toml` judges every row of the specification, and only a last line of `SIGNOFF PASS` is signed off. What is not met yet, or not built yet, is listed in `signoff/pending`, which CI prints.

## Verification

`signoff/lakhv.toml` includes the locked `signoff/lakhv.limits.toml` and adds the benches and our own rows. Every bench starts with all nodes at 0 V and the supplies ramping in 1 us, so the divider starts discharged, and RSTN rises at the end of the ramp.

| Bench | What it runs | Figures |
|---|---|---|
| hvgen | the whole generator: reset, calibration, rise and the 20 us hold under 40 pF and 10 uA. At tt the controller is the kit's transistors; at the other corners its synthesised gate netlist is co-simulated in Icarus through d_cosim (`benches/hvgen_post.py` writes the deck for the corner) | works, vout_mean, vout_ripple, vout_peak, rise_us, idd_ua, iddl_ua, code, cpu_min, stress_* |
| levels | the whole generator at LEVEL 0 from power-up, released to 6.0 V, then LEVEL 15 at release + 40 us and LEVEL 10 60 us later, each with 40 us to settle and a 20 us hold, at ss_hot and ff_cold, controller co-simulated as in hvgen (`benches/levels_post.py`). `--at load=0` leaves out the 10 uA sink, for the fall on the discharge path alone | mean_6v0, ripple_6v0, peak_6v0 and the same for 9v0 and 8v0, rise_6to9_us, fall_9to8_us, ready_*, vn5_max, cpu_min, stress_* |
| trim | the comparator from a supply ramp, the controller's search repeated in one ngspice process, then the residual trip point (30 mismatch samples a corner) | offset_before_mv, offset_after_mv, code, lsb_mv |
| pump_load, pump_open | clock driver and pump, output held at 8.0 V (and 8.4, 7.6 V) through 1 kOhm, or open loop under 10 uA (the comparator stuck low) at ss_hot and ff_cold. `--at well_probes=1` on the schematic adds the charge into the pump's wells. `--at vhold=9.0 --at vstep=0` holds the output at 9.0 V for the whole run | iout_ua, vout, node peaks, vc5a_max, vc5b_max, well_charge_pc, stress_* |
| rereset | clock driver, pump and divider pumped to 8.0 V, RSTN low for 2 us, and released again with the controller's timing | vout_held, stage nodes at the second release, steps between stages, stress_* |
| clkdrv | clock driver on the pump's flying capacitors, with skipped cycles | vclk, non-overlap gaps, gating errors |
| divider, divider_ratio, divider_skew | divider with the comparator on TAP through reset, a slow ramp and a 57 us hold; the same ramp only, for the 30 mismatch samples; the two MIM dielectrics skewed 10% in opposite directions | ratio, trip_vout, hold_error_mv, drift_mv_per_ms, skew_pct |
| bias_start, comp_delay, comp_noise | comparator bias start-up for 1 us and 100 us ramps, decision delay, preamplifier noise from .noise (an estimate) | settle_us, delay_ns, vnoise_uv |
| logic | the controller's self-checking Icarus bench with its reset test | failures, unknown_outputs |
| model | block benches at the corner (pump held at 7.6 and 8.4 V, divider trip with the comparator on TAP, trim search, decision delay), the cycle model, and a closed loop of the four analog blocks without the controller to compare it with | model_mean, model_ripple, model_rise_us, transistor_mean, error_pct |
| flow | the controller through the stock OpenROAD flow on sky130hd (`flow/`), slow and fast Liberty, 5% derate | violations, setup and hold slack at each corner |

The stress figures are the largest |Vgs|, |Vgd| and |Vds| of every g5v0d10v5 device, the largest voltage between two terminals of every native and of every 1.8 V device, the largest n+ diffusion or n-well voltage above the substrate, the largest voltage across every MIM and the largest forward bias of any PMOS p+ diffusion over its own n-well, over the whole run. `benches/stress.py` writes them from the netlists into `build/stress/`.

`signoff/lakhv_pump.toml` (kind analog) signs off the drawn pump alone: zero DRC errors in the kit's KLayout deck and Magic's rules, an LVS match, capacitance extraction and the open-loop row on the extracted netlist. `signoff/lakhv.toml` gives the pump its layout key, so every bench there simulates the extracted pump.

Four planted faults are run by `signoff run` on a copy of the project: a divider with one C_top stack missing (caught by the divider ratio), a search that keeps a bit on the wrong decision (caught by the logic bench), a drawn stage node without its capacitor's top-plate via (caught by LVS), and a stage switch drawn and netlisted as a normal-threshold device, which the open-loop row does not catch (a listed miss in `signoff/pending`). That last fault moves the model's pump line at ss_hot from Voc 10.87 V and Rout 90.0 kOhm to 12.62 V and 168.4 kOhm (bench model_point on a patched copy of commit 12864da, `model/README.md`).

## CPU time

In the CI run of 88ff932, `.ci/run` ran in a fresh clone with an empty HOME, held to two cores of the 8-core machine (`taskset -c 0,1`) while one other simulation ran on a third core, and `make test` took 3589 s of wall time and 112.3 CPU minutes (printed by `.ci/run`), within the budget of 150 minutes and the 120 minutes of wall time: model 20.7, trim 20.7, levels 18.4, hvgen 16.8 (four co-simulated corners), pump_load 5.5, rereset 5.0, divider 4.1, pump_open 3.8, the divider's fault 3.3 and divider_ratio 3.1 CPU minutes. The CI run of 8dddcc9, with the same benches on all eight cores of the machine while other simulations ran, took 146.8 CPU minutes (levels 28.0, model 27.6, hvgen 25.8, trim 24.9), so these figures move by about a third with the load of the host. The CI run of 4874b6f, with the controller as transistors at tt, took 198.4 CPU minutes (hvgen 78.2, of which 58.4 at tt), so hvgen co-simulates the controller at every corner (`doc/failures.rst`). Before the level work, the CI run of 12864da held to two cores took 2895 s of wall time and 89.8 CPU minutes. The CI run of 596f5d5 took 4312 s and 133.7 CPU minutes the same way. `.ci/run` now prints each bench's share (`benches/cpu_time.py`); the older figures were read from the run folders by hand.

The CI run of c17ac7b, whose circuits, benches and controller are those of 88ff932, ran the same way, held to two cores with nothing else running, and `make test` took 8681 s of wall time and 270.7 CPU minutes, over both the budget of 150 CPU minutes and the 120 minutes of wall time. Every bench took 2.3 to 2.9 times its CPU of the run of 88ff932 (trim 51.3, model 49.4, levels 43.9, hvgen 38.4, pump_load 12.5, rereset 12.8, divider 10.6 CPU minutes). The figures read from that run (hvgen's means, ripples and rise, the three level means, and pump_open's output, top node and stress rows) are those of 88ff932, and no deck changed, so we take the difference to be the host's. That was not measured on the earlier host, and CI does not fit its budget on this one, which `signoff/pending` lists.

| Part of `make test` | CPU minutes, CI run of 12864da | CI run of 596f5d5 |
|---|---|---|
| hvgen at tt, controller as transistors | 19.5 | 27.5 |
| hvgen at ss_hot, ss_cold, ff_cold, controller co-simulated | 2.8, 3.3, 3.0 | 9.0, 10.7, 7.8 |
| model, four corners | 16.3 (3.8 to 4.3 a corner) | 22.2 (5.0 to 6.2 a corner) |
| trim, 120 mismatch samples | 13.7 | 20.8 |
| pump_load, four corners | 5.4 | 6.6 |
| rereset, four corners | 4.4 | not run |
| divider, divider_ratio, divider_skew | 2.6, 2.7, 1.1 | 4.3, 4.3, 1.6 |
| clkdrv | 2.3 | 3.5 |
| flow | 2.1 | 2.3 |
| pump_open | 3.6 (ss_hot and ff_cold) | 2.0 (ss_hot) |
| comp_delay, bias_start, comp_noise | 0.4 | 0.7 |
| lakhv_pump configuration: pump_open and its fault, DRC, LVS, extraction | 3.3 | about 5.2 |
| divider fault of lakhv | 2.7 | in the rest |
| the rest: other faults, unit tests, build | about 1 | about 5 |

Two changes cut CPU where it was spent. With the controller co-simulated, hvgen keeps ngspice's `trtol` at 7 (`set xtrtol=7` in `benches/hvgen.sp`; ngspice cuts it to 1 once a deck holds XSPICE devices), which halves the time points that it took 1 to 3 ns after each CLK edge; the three co-simulated corners took 9.1 CPU minutes against 27.5. The trim search starts each trip bracket at the spread of its trip point, 33 decisions against 40 at the same resolution. The other benches did not change, and their figures moved by up to 40% with the load of the host, as did hvgen at tt, whose deck did not change either.

hvgen and model print their own `cpu_min`. The other figures are the spans of each bench's run folders, with one simulation a core, so they are wall time and include a little waiting. The pump benches step at most 2 ns, which halved their CPU against 0.5 ns for 0.14% in the pump's current (`doc/crossings.rst`). CPU time on this machine varies with the load of its host: hvgen at tt took 18.7 to 29.0 CPU minutes in single runs and CI runs. Two recorded runs at tt with a 120 us hold give means 1.1 mV apart over the 20 us hold with the controller as transistors and co-simulated (`doc/design_review.rst`, F3).
