# Control logic

The control logic is synthesisable SystemVerilog in `rtl/`, one module a file, every register with an asynchronous reset. Four modules exist so far. The release counter runs on the raw comparator output of the crystal oscillator before anything else is alive. The lock detector and the fabric switch run on `clk_ref`. `pll_ctrl_loop` is the top that the transistor loop run co-simulates, and it will be replaced by the full sequencer once band search, loss-of-reference monitor and registers are added.

## Modules

### xo_release

`boost` is set by `por_n` and cleared on the rising edge of `clk_comp` that completes the selected count. It then stays low until the next reset, because the counter stops once `boost` has fallen.

| Port | Direction | Meaning |
|---|---|---|
| clk_comp | in | raw comparator output |
| por_n | in | reset, active low |
| count_sel[1:0] | in | 0, 1, 2, 3 select 64, 128, 256, 512 pulses |
| boost | out | high from reset until the count completes |

### lock_detect

`near` is sampled on every rising edge of `clk_ref`. The PFD settles `near` well before the next rising edge, so no synchroniser is placed. `locked` rises on the edge that takes the `LOCK_COUNT`th consecutive high sample (32 by default). A low sample before that restarts the count. Once set, `locked` holds until `pump_en` falls or reset, because dropping lock is left to the loss-of-reference monitor.

| Port | Direction | Meaning |
|---|---|---|
| clk_ref | in | reference clock |
| rst_n | in | reset, active low |
| pump_en | in | low holds the detector cleared |
| near | in | phase error small, from the PFD |
| locked | out | lock indication |

### fabric_switch

Both outputs are registered. `gate` follows `open` one edge later, and `sel_pll` is set from `locked` and the registered `gate`, so it can never rise before or with the gate.

| Port | Direction | Meaning |
|---|---|---|
| clk_ref | in | reference clock |
| rst_n | in | reset, active low |
| open | in | request to open the fabric gate |
| locked | in | lock indication |
| gate | out | 0 holds the fabric clock low |
| sel_pll | out | 1 selects the ring, 0 the crystal |

### pll_ctrl_loop

`por_n` is released through a two-stage synchroniser on `clk_ref`. The crystal is already running in the loop run, so `boost` is tied low. `band` and `ratio` are wired straight from the preset inputs, so the ring runs in its preset band from the start of the run and not only after the first reference edges.

| Port | Direction | Meaning |
|---|---|---|
| por_n | in | reset, active low |
| clk_ref | in | reference clock |
| near | in | from the PFD |
| fb_clk | in | divider output, not used yet |
| band_preset[2:0] | in | band code |
| ratio_preset[3:0] | in | M − 1 |
| boost | out | tied low |
| reg_en | out | regulator enable |
| preset | out | control voltage preset |
| pump_en | out | charge pump enable |
| band[2:0] | out | equal to band_preset |
| ratio[3:0] | out | equal to ratio_preset |
| sel_pll | out | from fabric_switch |
| gate | out | from fabric_switch |
| locked | out | from lock_detect |

Parameters are `PRESET_CYCLES` (2) and `LOCK_COUNT` (32). The sequence counts rising edges of `clk_ref` from the release of `por_n`.

| Edge | Event |
|---|---|
| 1, 2 | synchroniser releases the internal reset |
| 3 | `reg_en`, `gate` and `preset` rise |
| 3 + PRESET_CYCLES | `preset` falls and `pump_en` rises on the same edge |
| 3 + PRESET_CYCLES + LOCK_COUNT | `locked` rises, with `near` high at every sample since `pump_en` rose |
| 4 + PRESET_CYCLES + LOCK_COUNT | `sel_pll` rises |

## Co-simulation

`benches/ctrl_loop.spice` holds the subcircuit `ctrl_loop`, which wraps `build/rtl/pll_ctrl_loop.vvp` in a `d_cosim` instance (`simulation="ivlng"`). Its pins are

`por_n clk_ref near fb_clk band_p0 band_p1 band_p2 ratio_p0 ratio_p1 ratio_p2 ratio_p3 boost reg_en preset pump_en band0 band1 band2 ratio0 ratio1 ratio2 ratio3 sel_pll gate locked vdd vss`

and its one parameter is `vhigh` (1.8 by default), which should be set to the corner's supply. The `d_cosim` input list follows the module's inputs in declaration order and the output list its outputs. A vector is listed most significant bit first (`band_p2 band_p1 band_p0`), which was confirmed by a run with the asymmetric codes band 6 and ratio 3.

| Stage | Setting |
|---|---|
| adc_bridge | threshold vhigh/2 for both levels, 2 ps delays |
| d_cosim | 5 ps output delay |
| dac_bridge | 0 to vhigh, 50 ps edges |
| output buffers | `sky130_fd_sc_hd__buf_2` on every output except `locked`, supplied from vdd and vss |

The kit's standard-cell netlist is not included by the subcircuit. The deck that instantiates `ctrl_loop` must provide `sky130_fd_sc_hd__buf_2`.

Two rules apply to the deck that uses it. `por_n` must start low and rise later, because the logic's reset is asynchronous and needs a falling edge. A deck with `por_n` high from time 0 left the registers unknown (see the failure notes). `clk_ref` and `fb_clk` must be driven by circuits or by a sine through a kit buffer, not by a PULSE source (see the failure notes). In `pll_top` both are outputs of transistor blocks.

## Verification

`tests/test_rtl.py` compiles every testbench in `tests/rtl/` with `iverilog -g2012` together with all of `rtl/*.sv` and runs it with `vvp`. A testbench passes only if it prints `PASS` and no line starting with `FAIL`. The same file checks that the runner rejects a testbench that reports a failure, one that prints nothing and one that does not compile, and it runs `scripts/synth_check.ys`. That script synthesises each of the four modules as its own top and fails on any latch or any flip-flop without a reset.

| Testbench | Cases |
|---|---|
| tb_xo_release | release on exactly pulse 64, 128, 256 and 512, none after, restart after a reset mid-count |
| tb_lock_detect | lock on exactly the 32nd consecutive sample, restart on one missing sample at 31, held clear by `pump_en`, held after lock, `LOCK_COUNT` of 5 |
| tb_fabric_switch | no `sel_pll` without lock and an open gate at the edge before, gate one edge after the request, return to the crystal when lock falls |
| tb_pll_ctrl_loop | edge numbers of the sequence table, lock after a missing sample at the 20th, no unknown output at any edge, `preset` and `pump_en` never together, presets passed through |

A scratch deck with the tt models, the kit's standard-cell netlist, `ctrl_loop` with 20 fF loads, `por_n` released at 100 ns, `near` high from 400 ns with one low cycle over 1000 to 1040 ns, and `clk_ref` and `fb_clk` from 16 MHz sines through kit buffers was run with `ngspice -b` at 1.8 V and 1.71 V (tt models in both).

| Figure | 1.8 V | 1.71 V | Expected edge |
|---|---|---|---|
| reg_en, gate, preset rise | 265.4 ns | 265.2 ns | 3 (265.6 ns) |
| preset falls, pump_en rises | 390.4 ns | 390.2 ns | 5 (390.6 ns) |
| locked rises | 3015.3 ns | 3015.0 ns | 32 samples after the missing one (3015.6 ns) |
| sel_pll rises | 3077.9 ns | 3077.7 ns | one edge later (3078.1 ns) |
| sel_pll 10 to 90 % | 167 ps | | |

`boost` and `sel_pll` stayed below 5 nV before their expected times, and `band` and `ratio` settled at 110 and 0011 as set.

## Failure notes

| Run | Failure | Cause | Fix |
|---|---|---|---|
| tb_xo_release, first run | `boost` unknown after reset | `por_n` was declared with an initial value of 0, so the asynchronous reset never saw an edge | the testbench drives `por_n` from unknown to 0 at time 0, as at power-up; the co-simulation deck must also start `por_n` low |
| tb_lock_detect, first run | no lock after 32 samples | the testbench cleared `near` before each next edge, so the samples were not consecutive | testbench holds `near` high through the 32 samples |
| tb_fabric_switch, first run | every edge reported an unknown output | Icarus 13 returns 1 from `$isunknown` on a concatenation of known bits | testbenches test for unknowns with a reduction XOR compared by `===` against `1'bx` |
| scripts/synth_check.ys, first run | `lock_detect` not found | `read_slang` elaborates only uninstantiated modules as tops | each top is read with `read_slang --top` after `design -reset` |
| ctrl_loop scratch deck without transistors, `por_n` high from time 0 | `reg_en` rose on the first `clk_ref` edge | no falling edge on `por_n`, so the registers were never reset and ran from unknown states | every deck that instantiates `ctrl_loop` starts `por_n` low |
| ctrl_loop scratch deck, PULSE sources | "timestep too small" at 135 ns (a later PULSE breakpoint), also with a kit buffer after the source, gear, KLU, 1 ps steps, other `d_cosim` delays and `irreversible=0` | seen only with transistor loads, clocked logic in the `d_cosim` model and a PULSE source on `clk_ref` or even on the unused `fb_clk`; a combinational test model and the same deck with XSPICE buffers in place of `d_cosim` both ran, so the fault lies in the `d_cosim` and breakpoint handling of ngspice 45 | clock inputs from circuits or sines through kit buffers; PWL sources on `por_n` and `near` ran without fault |
