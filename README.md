# pontrim

pontrim is a fully differential recycling folded-cascode OTA on IHP SG13G2 that trims its own input offset at start-up. It is the core amplifier of a switched-capacitor ECG and bioimpedance front end. An 8-bit current DAC injects a correction at the folding nodes, and a successive-approximation search in SystemVerilog sets its code from the decisions of a StrongARM comparator. During a trial the inputs are disconnected from the pins and shorted to the input common mode, the outputs are reset together and then released for eight clock periods, so the open-loop OTA integrates its own residual offset before the comparator reads its sign. A half-step cell lowers outp by half a step during the search, so the search rounds to the nearest code.

```
 inp ──[series gate]──┐                         ┌── outp ──┬── pontrim_comp ── comp ──┐
 inn ──[series gate]──┤  pontrim_ota (RFC)      │          │                         │
 vcmi ──[short gate]──┘  foldp foldn   vcmfb    └── outn ──┴── pontrim_cmfb (SC)     │
                           │     │       └───────────────────────┘  clk, vcmref, vb  │
                     pontrim_dac (trim, round)                                       │
 vcmfb ── pontrim_cmref (follower) ── vb                                             │
 iref, vcmref ── pontrim_bias ── vtail vbpc vbnc vtailref vcmi ibias_dac             │
 clk, rst_n ── pontrim_sar (d_cosim) ── trim[7:0] round cal short strobe done ◄──────┘
```

The six leaf cells are xschem schematics under `xschem/`, typed out by `tools/schematic.py` from the hand-written subcircuits in `cells/`, which carry the reason for each device's size. The schematics of pontrim_ota and pontrim_cmfb are drawn in their topology by the same script from a placement beside each subcircuit (`cells/pontrim_ota.place`, `cells/pontrim_cmfb.place`): the supply rails run along the top and the bottom, the two halves are mirrored about the axis, the devices of each stack are joined by wires, and net labels sit only where a net leaves its stack. The other four cells are placed on a grid with a label on every pin. No schematic is drawn by hand. The levels above them are hand-written SPICE in `spice/`. All devices are sg13_lv_nmos, sg13_lv_pmos, rhigh and cap_cmim, and every digital control reaches an analog block through a kit standard cell.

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
| done | output | high once the trim code is settled |
| trim[7:0] | output | trim code, for test |

While rst_n is low the amplifier runs untrimmed at code 128 with its inputs connected. The host must not rely on the inputs during calibration, because they are disconnected from the pair until done.

## Results

| Row | Limit | Worst | Where | Bench | From |
|---|---|---|---|---|---|
| Differential DC gain at 0.55 V output common mode | at least 60 dB | 62.1 dB | slow_hot | ac | extracted core |
| Unity-gain frequency, 1 pF on each output | at least 25 MHz | 38.8 MHz | slow_hot | ac | extracted core |
| Phase margin, differential loop in unity feedback (double injection) | at least 60 deg | 65.6 deg | fast_cold | loop | extracted core |
| Phase margin, common-mode loop (double injection) | at least 60 deg | 90.3 deg | slow_cold | loop | extracted core |
| Phase margin, common-mode reference follower | at least 60 deg | 83.9 deg | fast_cold | loop | extracted core |
| Input-referred noise at 100 kHz (.noise estimate) | at most 25 nV/rtHz | 20.3 nV/rtHz | slow_hot | noise | extracted core |
| Supply current, calibration idle | at most 300 uA | 205 uA | typ | idle | extracted core |
| Output common-mode error from cycle 20 | at most 10 mV | 1.93 mV | fast_cold | startup | extracted core |
| Output common-mode error from cycle 20, 8 mismatch samples | at most 10 mV | 3.00 mV | typ sample 4 | startup | extracted core |
| Output common-mode error after done, host loop closed | at most 10 mV | 4.96 mV | fast_cold | cal | extracted core |
| Trim step, input-referred | 120 to 250 uV | 154 to 190 uV | slow_cold, slow_hot | dac | extracted core |
| Trim span each side of zero | at least 15 mV | 19.6 mV | slow_cold | dac | extracted core |
| Smallest trim step, 8 mismatch samples | at least 0 | 99.9 uV | typ sample 6 | dac | extracted core |
| Half-step cell at midscale | -0.6 to -0.4 LSB | -0.497 LSB | fast_cold | dac | extracted core |
| Offset after calibration, typical | at most 250 uV | 76 uV | typ | cal | extracted core |
| Offset after calibration, every corner | at most 250 uV | 79 uV | slow_hot | cal | extracted core |
| Offset after calibration, 8 mismatch samples | at most 250 uV | 77 uV | typ sample 6 | cal | extracted core |
| Offset after calibration, 2 mismatch samples at each of slow_cold, slow_hot, fast_cold | at most 250 uV | 90 uV | slow_hot sample 1 | cal | extracted core |
| Offset before calibration, 8 mismatch samples (reported) | none | 140 to 1372 uV | typ samples | cal | extracted core |
| Cycles from reset release to done | at most 100 | 91 | every corner | cal | extracted core |
| CMRR at DC after trim, 8 mismatch samples (stretch) | at least 80 dB | 83.2 dB | typ sample 1 | cal | extracted core |
| Smallest VDS minus VDSsat of the OTA, bias, DAC and follower | at least 0 | 49.6, 61.1, 69.9 and 119 mV | fast_cold, slow_hot, slow_hot, slow_cold | op | extracted core |
| Overshoot of a 20 mV step in unity feedback (stretch) | none | 0 % | every corner | step | extracted core |

Every figure (extracted core) simulates pontrim_ota and pontrim_cmfb from their extracted layouts (capacitance only, each transistor's fingers merged into one device) and the other four leaf cells from their schematics, with estimated wire loads on the routes between the blocks. The figures are from `signoff run signoff/pontrim.toml` as `.ci/run` made it on a clean clone of commit 43786c2, which ended SIGNOFF OPEN with every built row met. `doc/layout.rst` sets each figure beside its schematic value. The corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C), slow_hot (ss, 1.08 V, 85 C) and fast_cold (ff, 1.32 V, 0 C), and mismatch samples are taken with fixed seeds. The noise figure is an estimate from .noise with the switches held, since ngspice devices are silent in transient. The crossings of the ranges are recorded in `doc/crossings.rst`, and 32 mismatch samples of the short benches in `doc/verification_tools.rst`, both from the schematic. The Verilog-A model, its bench against the transistors and the calibration yield sweep are described in `doc/model.rst`, the logic bench and reset test of the search logic in `doc/logic.rst`, and the flow in `doc/logic_flow.rst`. Every open item is listed in `signoff/pending`.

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

Redraw the datasheet's curves from runs of the loop, noise, dac and cal benches at typ, with the offsets over mismatch samples from a whole sign-off run's values (`VALUES`, by default `build/signoff/pontrim/spec/values.csv`), and rewrite its table of rows from that run:

    make datasheet-plots VALUES_LABEL="the run that wrote VALUES"
    python3 tools/datasheet_table.py --run signoff/pontrim.toml build/signoff/pontrim/spec \
      --run signoff/pontrim_core.toml build/signoff/pontrim_core/spec --label "the run" --out doc/datasheet_table.rst

The whole sign-off, as CI runs it:

    bash .ci/run

## Documents

- `doc/datasheet.rst`: the datasheet, with ports, application figures, the calibration sequence, every row with its run, and the main curves.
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
