# Model of the regulated output

The model steps VOUT one clock cycle at a time. The comparator decides at the falling edge of cycle n whether VOUT is below its trip point, and that decision runs or skips cycle n + 1, since the output transfer happens while CLK is high and the comparator latches after it. A running cycle adds the pump's charge for one period, and every cycle loses the load's:

    V[n+1] = V[n] + (e[n] (Voc - V[n]) / (Rout f) - I_load / f) / C_L

Here e[n] is 1 when V[n] is below the trip voltage plus the residual offset referred to VOUT, f is 5 MHz and C_L is 40 pF. Within a cycle the transfer is taken as a jump at the rising edge and the load as a straight droop, which is all that the mean and the ripple need. The mean and ripple are taken over release + 40 us to + 60 us and the rise runs from release to 98% of that mean, as in the whole-generator bench.

Below 7.6 V the pump's current is far from the held line (20 to 40 uA near 1 V, where the line gives over 100 uA). The model therefore takes the pump's current during start-up from its own start-up into 40 pF and 10 uA, at 0.25, 1, 2 ... 7 V, and joins it to the held line at 7.6 V. Without this the predicted rise at tt was 5 us against 14.6 us on transistors.

## Parameters

Every parameter comes from a block simulation at the corner that the model predicts (`regulation.py` holds the model, `benches/model.py` the benches).

| Parameter | Bench | How |
|---|---|---|
| Voc, Rout | `benches/model_pump.sp`, clock driver and extracted pump | output held at 8.4 V and then 7.6 V through a 1 kOhm clamp, ten whole cycles each, after a free start-up into 40 pF and 10 uA |
| start-up current | the same run | times at which VOUT first crosses 0.5, 1.5 ... 7.5 V |
| trim code, residual offset | `benches/trim.py`, imported | the controller's search, then the trip point at the code found |
| trip voltage, ratio | `benches/model_divider.sp`, divider with the comparator on TAP at that code | VOUT at the first CMP rise on a ramp of 2 mV a period, and TAP over VOUT held at 8.12 V |
| decision delay | `benches/comp_delay.sp` | largest of the eight delays it prints |

The trip voltage is read with the comparator at the code found, so it already holds the residual offset. The model takes the offset back out and adds it again in the decision, so that the yield can draw it anew. A decision delay under half a period (100 ns) acts on the very next cycle. A longer one would act a cycle later, and the model would then run bursts of two steps. Every corner measured so far gives 1.7 to 4.5 ns.

The ratio trim pins are read from `benches/hvgen.sp`, so the model's divider and its closed loop always use the whole generator's code.

## Model bench in CI

Bench `model` runs the block benches, the model, and a closed loop of the four analog blocks as transistors (`benches/model_loop.sp`). The loop has no controller. Bench sources drive CAL, RST, PEN and the trim code in the controller's order, from all nodes at 0 V, with a 16-cycle settle in place of settle and search, since the search has been run apart. It prints the model's figures, the transistors' and error_pct, which the row model_agreement holds to 1%.

Device bypass (`.options bypass=1`) is left off in the divider and the loop. With it, the floating TAP node lost charge at every fast VOUT edge, which read the ratio 0.14% high at tt and let it rise by about 0.07% every 10 us in the loop, so the loop's mean came out 30 mV low.

The figures below come from bench model in the CI run of commit 12864da (`.ci/run` in a fresh clone, `build/signoff/lakhv/spec/model`), with the schematics of the comparator, divider and clock driver and the extracted pump (capacitance only). The model's figures are from the model, the others from the transistor loop.

| Corner | Voc | Rout | trip_vout | Model mean | Transistor mean | error_pct | Model ripple | Transistor ripple | Model rise | Transistor rise | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11.44 V | 98.2 kOhm | 7.966 V | 8.0036 V | 8.0023 V | 0.016% | 0.226 V | 0.232 V | 16.6 us | 17.4 us | 4.0 min |
| ss_hot | 10.87 V | 90.0 kOhm | 7.946 V | 7.9762 V | 7.9783 V | 0.026% | 0.211 V | 0.224 V | 12.2 us | 12.8 us | 3.8 min |
| ss_cold | 9.99 V | 73.2 kOhm | 7.944 V | 7.9623 V | 7.9693 V | 0.088% | 0.189 V | 0.216 V | 23.4 us | 27.0 us | 4.2 min |
| ff_cold | 11.58 V | 105.7 kOhm | 7.984 V | 8.0205 V | 8.0094 V | 0.139% | 0.217 V | 0.203 V | 12.4 us | 13.0 us | 4.3 min |

In the CI run of 596f5d5 the closed loop took about 3.2 CPU minutes of each run and the held pump about 1.2, since the pump deck steps at most 2 ns (it took about 2 minutes at 0.5 ns). The model's ripple is one step and a droop, and it misses up to 27 mV (ss_cold) of the transistors' ripple, which also holds the part of each transfer that flows back at the falling edge. Only the mean is held to a limit.

## One point, the parameter table, sweeps and yield

`make model VDD=2.7 TEMP=125 LOAD=10e-6` (CORNER defaults to tt) runs the block benches at that point through bench model_point of `benches/model.toml` and prints the model's mean, ripple and rise. On commit 596f5d5 that example gave a mean of 7.9939 V, a ripple of 0.207 V and a rise of 11.0 us (model, 1.7 CPU minutes).

`python3 model/characterise.py` makes `parameters.csv` over supply (2.7 and 3.6 V), temperature (-40, 27 and 125 C) and process (tt, ss, ff), with the comparator's noise from .noise, and `drift.csv` from the divider bench at 125 C. With the pump deck stepping at most 2 ns it took 33.6 CPU minutes (`--jobs 5`, with the benches of commit 12864da). The grid has two supplies rather than three to keep it short, and the pump's strength is close to linear in VDD. The table and `drift.csv` in the project were made with `--jobs 3` at the typical ratio code 10 and committed in bf24b93 (36.6 CPU minutes), after the divider was scaled to 24 C_top stacks and its leaks cut; the drift points come from the crossings' copy of the divider bench (`hold` in `benches/crossings.toml`), because the divider's own rows add a second point at the fast, hot crossing.

`python3 model/sweeps.py` gives the supply sweep at 27 C and the temperature sweep at 3.3 V for each process, interpolating the table linearly, a 1000-sample yield at every row of the table and the longest hold at 125 C. It writes `build/model/sweeps.csv`, `levels.csv`, `level_points.csv` (mean, ripple and rise at 6.0, 8.0 and 9.0 V at every point of the table), `yield.csv` and `hold.csv` for the datasheet's plots, each headed by a line that names the generator and its tables.

From the tables committed in bf24b93 (`parameters.csv`, `drift.csv`) and 88ff932 (`levels.csv`) (model, block benches on the schematic and extracted pump), the mean at 8.0 V stays between 7.982 and 8.018 V at the 18 points of the table, the ripple between 0.15 and 0.26 V and the rise between 11.2 us (tt, 3.6 V, 125 C) and 25.4 us (ss, 3.6 V, -40 C). The yield draws the residual offset uniformly from 0 to 0.95 mV (offset_after_mv of the trim bench over 30 samples a corner), the ratio with the relative sigma of divider_ratio over 30 samples at tt in the CI run of 12864da (2.29e-5 on 0.15062, when C_top was smaller), and the comparator's noise from .noise (113 to 225 uV at TAP) once a decision. The noise is an estimate, since ngspice's devices are silent in transient. Every row keeps all 1000 samples within 2% at 6.0, 8.0 and 9.0 V, with means from 6.030 to 6.068 V, 7.977 to 8.030 V and 8.935 to 9.006 V and a sigma of at most 9.5 mV (tt, 3.6 V, 125 C). At 125 C TAP falls by 10.9 to 15.1 mV/ms referred to VOUT (divider bench, 57 us hold, `drift.csv`), so the output rises, and the mean leaves the 2% band after 9.5 ms at 8.0 V, 12.2 ms at 9.0 V and 4.4 ms at 6.0 V at the worst point (ff, 3.6 V). At 6.0 V the mean sits 35 to 57 mV over the level and the band is 120 mV, so the 5 ms write is not held there at ff (`signoff/pending`).

## Levels

The output is set to 6.0 V + 0.2 V x LEVEL. The tap is VREF (30 + LEVEL) / 45 against a fixed divider ratio, so the model takes the trip at a level as the LEVEL 10 trip times (30 + LEVEL) / 40, with the residual offset kept apart as before, since it is referred to VOUT through the same ratio at every level. The pump's line is not straight over 3 V, so it is measured around each level rather than extrapolated from 8.0 V.

`make model LEVEL=0` (0 to 15, default 10) runs the block benches at that level: the pump is held 0.4 V under the level and 0.4 V over it (0.15 V over it above 8.0 V, where the weakest pump climbs to only 9.18 V at LEVEL 15), the divider's slow ramp is scaled with the tap and the level block selects that tap, so the trip is measured there. Below 8.0 V the start-up crossings above the first held level are left out of the pump deck, since the pump never reaches them.

`python3 model/characterise.py --levels` measures the pump line and the trip at LEVEL 0 and 15 over the same grid into `levels.csv` (outside CI). It runs every point even when one fails, lists each failure and then writes no table, since a level table with a hole cannot be interpolated. `model/sweeps.py` then gives the mean and ripple against level for each process at 3.3 V and 27 C, linear in level between the measured levels, the yield at 6.0, 8.0 and 9.0 V and the longest hold at each of them. Without `levels.csv` every level takes the LEVEL 10 line and the scaled trip, and the script says so. `--hold-drift 12` gives the longest hold from a drift of 12 mV/ms at VOUT instead of the divider bench's, since the drift is the TAP leak over C_top at every level and the band narrows to 120 mV at 6.0 V.

`levels.csv` in the project holds all 36 points (`--jobs 4`, 70.8 CPU minutes, at ratio code 10). At ss, 2.7 V and -40 C the pump under 10 uA climbs to only 9.18 V at LEVEL 15; its line there (Voc 9.85 V, Rout 66.0 kOhm) gives about 13 uA into 9.0 V against the 10 uA load, so LEVEL 15 has little margin at that corner.

The CI model bench and its model_agreement row stay at LEVEL 10.

## Planted pump fault

The stage 3 switch drawn as a normal-threshold device (`tests/faults/pump_normal_vt_switch.patch`) moves the model's pump parameters clearly, though the open-loop row cannot catch it.

Bench model_point at ss_hot, once in the project and once in a copy with the patch applied (`git apply`) and the layout rebuilt by `python3 layout/lakhv_pump.py`, both on commit 12864da (`signoff sim benches/model.toml model_point --corner ss_hot`):

| Pump | Voc | Rout | Current at 7.6 V | Current at 8.4 V | Model mean | Model rise |
|---|---|---|---|---|---|---|
| natives | 10.87 V | 90.0 kOhm | 36.2 uA | 27.5 uA | 7.9762 V | 12.2 us |
| stage 3 normal threshold | 12.62 V | 168.4 kOhm | 29.8 uA | 25.2 uA | 7.9632 V | 13.0 us |
