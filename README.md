# pontrim

pontrim is a fully differential recycling folded-cascode OTA on IHP SG13G2 that trims its own input offset at start-up. It is the core amplifier of a switched-capacitor ECG and bioimpedance front end. An 8-bit current DAC injects a correction at the folding nodes, and a successive-approximation search in SystemVerilog sets its code from the decisions of a StrongARM comparator. During a trial the inputs are disconnected from the pins and shorted to the input common mode, the outputs are reset together and then released for eight clock periods, so the open-loop OTA integrates its own residual offset before the comparator reads its sign. A half-step cell lowers outp by half a step during the search, so the search rounds to the nearest code. With the static input chop high, the amplifier is chopped once done has risen: a modulator merged with the series gates crosses the inputs at the pair's gates, and demodulators at the folding nodes and at the top nodes cross them back, so the offset and flicker noise of the pair, the recycling mirrors and the top sources move to half the clock frequency.

```
 inp ──[modulator]────┐                         ┌── outp ──┬── pontrim_comp ── comp ──┐
 inn ──[modulator]────┤  pontrim_ota (RFC,      │          │                         │
 vcmi ──[short gate]──┘  demodulators)          └── outn ──┴── pontrim_cmfb (SC)     │
                           foldp foldn   vcmfb ────────────────┘  clk, vcmref, vb    │
                     pontrim_dac (trim, round)                                       │
 vcmfb ── pontrim_cmref (follower) ── vb                                             │
 iref, vcmref ── pontrim_bias ── vtail vbpc vbnc vtailref vcmi ibias_dac             │
 chop_phase, cal ── pontrim_chop ── ms mx ds dx ts_b tx_b (switch drives)            │
 clk, rst_n, chop ── pontrim_sar (d_cosim) ── trim[7:0] round cal short strobe ◄─────┘
                                              done chop_phase
```

The seven leaf cells are xschem schematics under `xschem/`, typed out by `tools/schematic.py` from the hand-written subcircuits in `cells/`, which carry the reason for each device's size. The schematics of pontrim_ota and pontrim_cmfb are drawn in their topology by the same script from a placement beside each subcircuit (`cells/pontrim_ota.place`, `cells/pontrim_cmfb.place`): the supply rails run along the top and the bottom, the two halves are mirrored about the axis, the devices of each stack are joined by wires, and net labels sit only where a net leaves its stack. The other five cells are placed on a grid with a label on every pin. No schematic is drawn by hand. The levels above them are hand-written SPICE in `spice/`. All devices are sg13_lv_nmos, sg13_lv_pmos, rhigh and cap_cmim, and every digital control reaches an analog block through a kit standard cell.

## Ports of pontrim

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |
| inp, inn | input | differential input, common mode 0.35 V |
| outp, outn | output | differential output, common mode 0.55 V |
| iref | input | 10 uA reference current, sourced into the IP |
| vcmref | input | 0.55 V output common-mode reference |
| clk | input | 1 MHz clock |
| rst_n | input | active-low reset from the chip's power-on reset; calibration starts on its rising edge |
| chop | input | static mode input; high selects the chopped mode, which runs once done has risen |
| done | output | high once the trim code is settled |
| trim[7:0] | output | trim code, for test |

While rst_n is low the amplifier runs untrimmed at code 128 with its inputs connected. The host must not rely on the inputs during calibration, because they are disconnected from the pair until done.

## Results

`signoff run signoff/pontrim.toml` on commit 90c1259 ended SIGNOFF OPEN, and `signoff run signoff/pontrim_core.toml` SIGNOFF PASS. Every row of the specification passes (with its stretch rows offset_drift and cmrr met), and so do the project's rows but one: the chopped offset after calibration over the 8 mismatch samples, which 2 samples miss and which stands in `signoff/pending` with three recorded attempts. The trimmed CMRR stays above 80 dB on dies that need a large trim (row cmrr_large_trim, 84.8 dB at typ for a die trimmed about ten codes). The four planted faults are caught, and DRC, LVS, extraction, the row core_gain and the layout fault pass on the drawn OTA with its choppers and the CMFB. `.ci/run` on clean clones of commits 9d6b383, 9d8fa83 and cfbc922, whose design files are those of 90c1259, ended with the same verdicts and printed figures; its CPU time against the budget of 150 minutes stands in `signoff/pending` (row ci_cpu_time). The datasheet (`doc/datasheet.rst`) lists every row with its limit, typical and worst value, where the worst occurred and what was simulated, from the sign-off run on commit 90c1259.

Every transistor figure simulates pontrim_ota and pontrim_cmfb from their extracted layouts (capacitance only, each transistor's fingers merged into one device) and the other five leaf cells from their schematics, with estimated wire loads on the routes between the blocks. `doc/layout.rst` sets the extracted figures beside the schematic ones. The corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C), slow_hot (ss, 1.08 V, 85 C) and fast_cold (ff, 1.32 V, 0 C), and mismatch samples are taken with fixed seeds. The noise figure is an estimate from .noise with the switches held, since ngspice devices are silent in transient. The crossings of the ranges are recorded in `doc/crossings.rst`, whose latest run has the OTA and CMFB extracted, and 32 mismatch samples of the short benches in `doc/verification_tools.rst`, from the schematic. The Verilog-A model, its bench against the transistors and the calibration yield sweep are described in `doc/model.rst`, the logic bench and reset test of the search logic in `doc/logic.rst`, and the flow in `doc/logic_flow.rst`. Every open item is listed in `signoff/pending`.

## Use

The project needs these tools, all on this machine's `chip` kind:

| Tool | Used for |
|---|---|
| ngspice 45, with XSPICE d_cosim and `ngspice vlnggen` | every bench, and the search logic in co-simulation |
| Verilator | building the search logic's co-simulation library |
| Icarus Verilog (iverilog -g2012, vvp) | the logic bench and reset test of the search logic |
| xschem | netlisting the leaf cells |
| Magic | drawing pontrim_ota and pontrim_cmfb from their layout scripts |
| KLayout's Python module | the rhigh layers that Magic leaves out, the layout figures and the layout plots |
| OpenVAF | compiling the Verilog-A model |
| Icarus Verilog (iverilog, vvp) | the logic bench and the reset test |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with Yosys, OpenROAD and KLayout | the search logic from RTL to GDS on sg13g2_stdcell |
| Python 3 with NumPy, pytest, klayout and matplotlib | gm/ID tables, schematic typing, the mismatch summary, the model bench, the yield sweep, the layout tools, the datasheet plots and the tests |
| signoff | the sign-off of every row; only a run whose last line is SIGNOFF PASS is signed off |

`make test` installs NumPy, pytest, klayout and matplotlib from `requirements.txt` where they are missing.

Build everything and run the calibration at typical, which prints the offset before and after, the final code and the cycle count:

    make
    make cal

`make` also draws the two layouts into `build/gds/`.

Run the project's tests:

    make test

Run the dac, startup, ac and loop benches over 32 mismatch samples of the project's own draw, which prints the spread of each row's figure and the samples outside its limit (about 92 CPU-minutes):

    make mismatch

Run each block's shortest bench once at the crossings of the supply, temperature, process and passive ranges (about 52 CPU-minutes):

    make crossings

Run the calibration of 1000 dies of the Verilog-A model with the search logic, drawn from the mismatch spread in `sweeps/yield_spread.csv`, which prints the share of dies within 250 uV after calibration and redraws `doc/yield_histogram.png` (about 3 CPU-minutes). `make yield-spread` takes that spread again from 16 mismatch samples of the model bench on the transistors:

    make yield

Print the layout's own figures of the latch-up tie distance and the wide-metal spacing, and redraw the layout pictures in `doc/`, which are committed:

    make layout-figures
    make layout-plots

Redraw the datasheet's curves and rewrite its table of rows from the run folders that a whole sign-off leaves in `build/signoff` (`bash .ci/run`, or `signoff run` of both configurations), naming that run:

    make datasheet LABEL=".ci/run on COMMIT"

The whole sign-off, as CI runs it:

    bash .ci/run

## Documents

- `doc/datasheet.rst`: the datasheet, with ports, application figures, the calibration sequence, every row with its run, and the main curves.
- `doc/chopped_mode.rst`: the chopped mode, its choppers, phase leaf, noise estimate, offset and rows.
- `doc/design_review.rst`: the cases found in review of the plan, with their fixes and the runs that cover them.
- `doc/cmfb_reference.rst`: the follower that makes vb track vcmfb for the switched-capacitor CMFB, with its figures.
- `doc/layout.rst`: the drawn OTA and CMFB, their checks, their tie and wide-line figures, and what extraction moved.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.
- `doc/psp_noise.rst`: the check of PSP flicker noise in ngspice on single devices.
- `doc/model.rst`: the Verilog-A model, its bench against the transistors and the calibration yield sweep.
- `doc/crossings.rst`: each block's shortest bench at the crossings of the supply, temperature, process and passive ranges (`make crossings`).
- `doc/logic.rst`: the search logic's ports and sequence, its logic bench, reset test and planted fault.
- `doc/logic_flow.rst`: the search logic through the stock OpenROAD flow, with its port budgets and figures.
- `doc/verification_tools.rst`: the saturation margin bench, the check of PSP's VDSsat on single devices, the mismatch sweep of the short benches, and the layout figures.
