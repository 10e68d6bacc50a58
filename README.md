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

## CPU time

CPUTIME
