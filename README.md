# Lakhv

Lakhv is a self-calibrating 8.0 V program and erase supply for an embedded EEPROM on SKY130. A five-stage charge-transfer-switch pump with native switches charges the output, a capacitive divider scales it down to the 1.2 V reference, and a clocked comparator decides on every cycle of the 5 MHz clock whether the next pump cycle runs. At every power-up a start-up controller in sky130_fd_sc_hd shorts the comparator inputs to the reference, trims the comparator's offset by a binary search on a 5-bit current DAC, and only then releases the pump.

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

RESULTS

## Blocks

| Block | File | Function |
|---|---|---|
| lakhv | circuits/lakhv.spice | top level, wires the blocks |
| lakhv_clkdrv | circuits/lakhv_clkdrv.spice | VCLK from VREF, level shifters, cycle gating, non-overlapping phases |
| lakhv_pump | circuits/lakhv_pump.spice | five CTS stages, native switches, PMOS output transfer, header |
| lakhv_divider | circuits/lakhv_divider.spice | stacked-MIM divider, 4-bit ratio trim, reset and discharge switches |
| lakhv_comp | circuits/lakhv_comp.spice | bias, preamplifier, gain stage, 5-bit offset trim, latch |
| lakhv_ctrl | rtl/lakhv_ctrl.sv | reset, settle, search, connect and run |

## Set-up and use

Two commands do all the set-up on a fresh machine, once the tools below are installed:

```
make typ     # the whole generator at 3.3 V and 27 C: reset, calibration, 40 pF pumped to 8.0 V, 20 us hold
make test    # unit tests and the whole sign-off, as CI runs them
```

`make corners` repeats the whole-generator run at every corner and `make mc` runs the trim search over 30 mismatch samples at every corner. `make layout` and `make model` are not built yet and say so.

The project needs ngspice, Yosys (with read_slang), Icarus Verilog, the SKY130 PDK under `PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off command installed on this machine. `signoff run signoff/lakhv.toml` judges every row of the specification, and only a last line of `SIGNOFF PASS` is signed off. What is not met yet, or not built yet, is listed in `signoff/pending`, which CI prints.

## Verification

`signoff/lakhv.toml` includes the locked `signoff/lakhv.limits.toml` and adds the benches and our own rows. Every bench starts with all nodes at 0 V and the supplies ramping in 1 us, so the divider starts discharged, and RSTN rises at the end of the ramp.

| Bench | What it runs | Figures |
|---|---|---|
| hvgen | the whole generator with the controller as kit transistors: reset, calibration, rise and the 20 us hold under 40 pF and 10 uA | works, vout_mean, vout_ripple, vout_peak, rise_us, idd_ua, code, stress_* |
| trim | the comparator from a supply ramp, the controller's search repeated in one ngspice process, then the residual trip point (30 mismatch samples a corner) | offset_before_mv, offset_after_mv, code, lsb_mv |
| pump_load, pump_open | clock driver and pump, output held at 8.0 V (and 8.4, 7.6 V) through 1 kOhm, or open loop under 10 uA at ss_hot only | iout_ua, vout, node peaks, stress_* |
| clkdrv | clock driver on the pump's flying capacitors, with skipped cycles | vclk, non-overlap gaps, gating errors |
| divider, divider_skew | divider alone through reset, ramp and a 70 us hold; the two MIM dielectrics skewed 10% in opposite directions | ratio, hold_error_mv, skew_pct |
| bias_start, comp_delay, comp_noise | comparator bias start-up for 1 us and 100 us ramps, decision delay, preamplifier noise from .noise (an estimate) | settle_us, delay_ns, vnoise_uv |
| logic | the controller's self-checking Icarus bench with its reset test | failures, unknown_outputs |

The stress figures are the largest |Vgs|, |Vgd| and |Vds| of every g5v0d10v5 device, the largest voltage between two terminals of every native, the largest n+ diffusion or n-well voltage above the substrate and the largest voltage across every MIM, over the whole run. `benches/stress.py` writes them from the netlists into `build/stress/`.

Two planted faults are run by `signoff run` on a copy of the project: a divider with one C_top stack missing (caught by the divider ratio) and a search that keeps a bit on the wrong decision (caught by the logic bench).

## CPU time

CPUTIME
