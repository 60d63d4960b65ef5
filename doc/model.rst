Behavioural model
=================

``model/pontrim.va`` is a Verilog-A model of pontrim's amplifier and trim, for system simulation and for the calibration yield sweep. ``make all`` compiles it with OpenVAF into ``build/model/pontrim.osdi``, which a deck loads with ``pre_osdi`` in its control section. The model is continuous-time Verilog-A only, because OpenVAF compiles cross, timer, transition, idtmod and absdelay and they then behave wrongly in ngspice.

Equations
---------

The trim inputs are read against the threshold ``vth`` through a smooth step, so that a bit is 0 or 1 a few tens of mV away from the threshold and the solver sees no discontinuity. With the bits ``b[k]`` and the round input ``r`` read this way, the input-referred drive is

.. code-block:: none

   vin   = V(inp, inn) + offset + step*(sum(weight[k]*b[k]) - 128 - 0.5*r)
   drive = vin/(1 + s/(2*pi*pole2))

so a higher code raises outp, and round lowers outp by half a step, as the half-step cell does during the trials. Each output carries half the differential current into its own load:

.. code-block:: none

   I(outp) = -gm/2*drive + (V(outp) - V(vcmref))/rout + gcm*vcm + cout*dV(outp)/dt
   I(outn) = +gm/2*drive + (V(outn) - V(vcmref))/rout + gcm*vcm + cout*dV(outn)/dt
   vcm     = (V(outp) + V(outn))/2 - V(vcmref)

The differential DC gain is gm times rout, and with a load CL on each output the unity-gain frequency is near gm/(2 pi (cout + CL)). The output common mode is held at vcmref by rout and the conductance gcm. With ``short`` above the threshold, a resistance ``rshort`` ties the outputs together. The model is linear. It has no output swing limit, slew limit, noise or input capacitance, so an open-loop trial can drive its outputs to several volts where the transistors saturate, which changes neither the sign that the comparator reads nor the search.

.. list-table:: Ports
   :header-rows: 1
   :widths: 25 15 60

   * - Port
     - Direction
     - Description
   * - inp, inn
     - input
     - differential input, no input current
   * - outp, outn
     - output
     - differential output
   * - vcmref
     - input
     - output common-mode reference, read without current
   * - short
     - input
     - ties the outputs together through rshort while high
   * - round
     - input
     - half-step cell, lowers outp by half a step while high
   * - trim7 to trim0
     - input
     - trim code, most significant bit first, read against vth

.. list-table:: Parameters
   :header-rows: 1
   :widths: 20 20 60

   * - Parameter
     - Default
     - Meaning
   * - gm
     - 380 uS
     - differential short-circuit transconductance
   * - rout
     - 4 Mohm
     - output resistance of each side to vcmref
   * - cout
     - 0.2 pF
     - output capacitance of each side
   * - pole2
     - 200 MHz
     - second pole, in the transconductance
   * - gcm
     - 1 mS
     - common-mode conductance of each side
   * - offset
     - 0
     - input offset at a weighted code of 128
   * - step
     - 170 uV
     - trim step, input-referred
   * - weight0 to weight7
     - 1 to 128
     - weight of each trim bit, in steps
   * - vth, vsoft
     - 0.6 V, 10 mV
     - threshold and softness of the logic inputs
   * - rshort
     - 1 kohm
     - resistance between the outputs while short is high

The defaults are placeholders. The figures of the transistors come from the model bench.

Model bench
-----------

The bench ``model`` in ``signoff/pontrim.toml`` is a command bench, ``python3 benches/model.py``, that lists every leaf cell and the two standard cells of the drivers in its ``cell`` key. At each corner it writes two decks in ``$SIGNOFF_DIR``. The first includes ``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST``, ``spice/pontrim_core.spice`` and ``benches/fixture_core.spice``, whose servos hold the operating point as in ``benches/ac.sp``, at code 128 with round low. It runs two AC analyses and an operating point at ten codes:

- the differential gain from 1 V differential at the 1 kohm source resistors, and the differential voltage at the gates;
- the output impedance of one side, from ±0.5 A differential current into the outputs with the inputs held;
- the trim, as the servo input that nulls the output, negated, at codes 0, 1, 2, 4, 8, 16, 32, 64, 128 and 255, each from its own operating point.

``benches/model.py`` reads the two sweeps from ``wrdata`` files and the trim from the log, and computes the parameters as follows. The output admittance of the core is the inverse of the impedance less the 1 pF load, and rout is the inverse of its real part at 1 Hz. gm is the gate gain times the loaded admittance at 1 Hz, which is the short-circuit transconductance. The crossing f1 is gm/(2 pi (C + 1 pF)), with C read from the admittance at 1 MHz, and cout is read again at f1. The second pole is f1/tan(phi), where phi is the phase lag of the source gain at f1 beyond that of the dominant pole (rout with cout and the load). Note that cout at f1 is smaller than at 1 MHz (1.67 against 3.24 pF at typ), because the 2.9 pF output capacitors of pontrim_ota sit behind their 1.2 kohm lead resistors, and that their zero is folded into the second pole. The step is the trim from code 0 to 255 over 255, each bit weight is the trim of its single-bit code less that of code 0 over the step, and the model's offset is the trim at code 0 plus 128 steps. The transistors' own offset at code 128 is printed as ``offset_uv``.

The second deck holds the model with those parameters, driven at 1 V differential with 1 pF on each output as in ``benches/ac.sp``. Both unity-gain frequencies are read from the gain magnitude by the same interpolation, in log frequency and log gain. The script exits with status 1 and prints no figure when an ngspice run fails or reports an error, or when a file, a code or a figure is missing or garbled. ``tests/test_model.py`` tests the reading and the arithmetic on synthetic sweeps with a known answer (``tests/cases/model``), and the compiled model in ngspice for the trim sign, round, offset, bit weight, short and unity-gain frequency.

.. list-table:: Printed figures
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``ugf_error_pct``
     - magnitude of the model's unity-gain frequency less the transistors', in percent of the transistors'
   * - ``ugf_mhz``, ``model_ugf_mhz``
     - unity-gain frequency of the transistors and of the model, 1 pF on each output
   * - ``gain_db``, ``model_gain_db``
     - differential gain at 1 Hz
   * - ``gm_us``, ``rout_mohm``, ``cout_pf``, ``pole2_mhz``
     - model parameters
   * - ``lsb_uv``, ``offset_uv``, ``bit0_lsb`` to ``bit7_lsb``
     - trim step, offset at code 128, and bit weights in steps

Two rows read the bench. model_ugf (locked) holds ``ugf_error_pct`` at 15 % at most, and model_trim_step (the project's own) holds ``lsb_uv`` between 120 and 250 uV at every corner.

Results
~~~~~~~

On commit 64a9fae, ``signoff sim signoff/pontrim.toml model --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 2`` met both rows at every corner and took 43 CPU-s in all, about 11 s a corner. The OTA and CMFB are the extracted cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
   * - ugf_error_pct (%)
     - 4.63
     - 6.63
     - 8.72
     - 1.95
   * - ugf_mhz (MHz)
     - 50.80
     - 56.55
     - 38.73
     - 56.06
   * - model_ugf_mhz (MHz)
     - 53.16
     - 60.30
     - 42.11
     - 54.97
   * - gain_db (dB)
     - 64.39
     - 64.84
     - 62.12
     - 65.16
   * - gm_us (uS)
     - 1209
     - 1198
     - 985
     - 1383
   * - rout_mohm (Mohm)
     - 1.371
     - 1.458
     - 1.295
     - 1.310
   * - cout_pf (pF)
     - 1.673
     - 1.382
     - 2.001
     - 1.658
   * - pole2_mhz (MHz)
     - 58.3
     - 69.2
     - 57.5
     - 48.8
   * - lsb_uv (uV)
     - 166.0
     - 154.2
     - 189.6
     - 156.0
   * - offset_uv (uV)
     - 76.7
     - 68.4
     - 80.1
     - 73.0

The transistors' unity-gain frequency, gain and step agree with the ac and dac benches at each corner. The model's gain matches to 0.001 dB. Its unity-gain frequency reads 5 to 9 % high at three corners and 2 % low at fast_cold. The likely cause is the conductance of the lead-resistor branch near the crossing (280 uS at 32 MHz at typ), which the model leaves out.

Planted fault
~~~~~~~~~~~~~

``tests/faults/dac_reference_ratio.patch`` gives the reference diode of pontrim_dac 40 fingers in place of 20, so each cell mirrors half its current. Its [[fault]] rebuilds the netlists and expects model_trim_step to fail. Applied to a copy of the work tree with the files of commit 1248e49, ``signoff sim ... model`` at the four corners printed lsb_uv of 84.9 (typ), 79.3 (slow_cold), 97.6 (slow_hot) and 79.5 uV (fast_cold), all below 120 uV, while model_ugf stayed met (8.7 % at most).

``signoff run signoff/pontrim.toml --only faults -j 2`` on commit 64a9fae ran the patched copy, in which model_trim_step failed at all four corners with the same figures (37 s). The same check also runs the whole specification without any patch, and at two cores that run did not finish within signoff's 60-minute limit, so the check reported an error for both faults after 66 CPU-minutes. ``signoff sim`` above shows the row met without the patch.

Calibration yield sweep
-----------------------

``make yield`` simulates 1000 dies of the model, each with the search logic through d_cosim and ``build/logic/pontrim_sar_cosim.so`` as ``spice/pontrim.spice`` uses it, and prints the share of dies whose offset after calibration is within 250 uV. It runs the model alone and is not part of CI.

Each die's deck has the clock rising at 0.5 us plus whole microseconds and rst_n released at 1.3 us. The model's inputs sit at the common mode, as during a trial, with 1 pF on each output. The comparator is a smooth sign of the output difference, latched by a d_dff on the rising edge of strobe, so the logic reads at edge 9 the sign taken at edge 8. The run stops at 94 us, after done. The residual offset of a die is the model's input drive at its final code with round low, from the model equation. Every final code is also checked against a reference search in Python that applies the same trials to the same die with an ideal comparator, and any die that ends on another code or without done makes the target fail.

Each die runs in its own ngspice process, two at a time. The co-simulation shim that ``ngspice vlnggen`` compiles in frees its Verilator context when set-up returns, so a second instance of the logic in one process can read freed memory. Two dies in one deck crashed ngspice, and a loop of alterparam and reset over 250 dies ended about 4 % of them on a wrong code (37 of 1000), which the reference search caught. A die takes about 0.1 s.

Spread
~~~~~~

The dies are drawn with seed 1 from ``sweeps/yield_spread.csv``, which ``make yield-spread`` writes from the model bench on the transistors at typ with 16 mismatch samples (``signoff sim signoff/pontrim.toml model --corner typ --samples 16 -j 2``, samples 1 to 16 of the sign-off's own draw). The offset at code 128, the step and each bit weight are drawn independently from normal distributions with the mean and standard deviation of those samples. gm, rout, cout and the second pole are the means of the samples. Samples 1 to 8 are the same dies as the eight samples of the sign-off's cal bench. Their offsets at code 128 lie between 9.7 and 1598 uV in magnitude, against 9.6 to 1586 uV untrimmed in the cal bench of ``signoff run signoff/pontrim.toml`` on commit 90c1259.

.. list-table:: Spread of the design of commit 90c1259, 16 samples at typ
   :header-rows: 1

   * - Figure
     - Mean
     - Standard deviation
   * - offset_uv (uV)
     - -146.3
     - 698.1
   * - lsb_uv (uV)
     - 161.4
     - 2.79
   * - bit0_lsb
     - 1.009
     - 0.026
   * - bit1_lsb
     - 2.044
     - 0.041
   * - bit2_lsb
     - 4.073
     - 0.065
   * - bit3_lsb
     - 8.159
     - 0.083
   * - bit4_lsb
     - 16.259
     - 0.057
   * - bit5_lsb
     - 32.410
     - 0.083
   * - bit6_lsb
     - 64.443
     - 0.109
   * - bit7_lsb
     - 127.957
     - 0.137

Sixteen samples set each standard deviation to within about 18 % (one sigma), and the bit weights are drawn without their correlation, which the transistors have through shared cells and the common-mode sinks.

Results
~~~~~~~

With the spread above, ``make yield`` on the model, logic and sweep of commit 9d6b383 took 188 s of user CPU (69 s wall, two runs at a time) and printed the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - dies
     - 1000
   * - within_250uv_fraction
     - 1 (1000 of 1000)
   * - worst_residual_uv
     - 110.5 (die 694)
   * - dies_without_done
     - 0
   * - code_mismatches
     - 0

No die missed. Every residual lies between -120 and +90 uV, within 0.7 of a step of zero, because the search rounds. ``doc/yield_histogram.png`` counts the residuals in bins of 10 uV from -300 to +300 uV, with the limits of ±250 uV in red. The comparator has no offset or noise in this sweep. ``tests/test_yield_sweep.py`` tests the spread, the draw, the reference search, the reading of the die lines, the summary and the PNG, and runs four dies in ngspice with known codes.
