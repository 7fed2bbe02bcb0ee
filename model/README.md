# Real-number model

The model steps both charge-sharing stages of the filter per phase in SystemVerilog real numbers and runs in Icarus (`iverilog -g2012`). It gives the complex gain of the cascade at the tone bench's tones and runs the production trim search, from block parameters that the trim bench measures at the corner.

## Stepping

Each stage holds four history nodes on a ring (I+, Q+, I-, Q-) with capacitance CH to ground and a loss conductance g, and four grounded banks of capacitance CR. In phase k bank m sits on node (m + k) mod 4, so a bank reaches node n + 1 holding the voltage that node n had at the end of the previous clock. The reversed ring, (m - k) mod 4, moves the passband to -3 MHz. One clock is stepped as follows:

1. At the rising edge the phase advances and every bank leaves its node.
2. For the gap the Gm charges CH alone.
3. At the end of the gap each bank shares with its new node, v = (CH vh + CR vb)/(CH + CR).
4. To the next edge the Gm charges CH + CR, and the bank follows the node.

Every node decays as exp(-g t/C) within a step, so the loss is exact for a current held over the step. Each gap or sharing interval is cut into short steps (8 a clock by default). The input tone is averaged exactly over each step, and stage 2's Gm takes the trapezoid of stage 1's differential voltage over the step. Stage 2 therefore sees stage 1's sawtooth (the jump at each share and the ramp after it), whose mean over a clock is about (1 + |p|)/2 of the sample and so about 0.9 dB below it near fc. The Gm cells are pseudo-differential: a differential input vd drives +gm vd/2 into the + node and -gm vd/2 into the - node.

The output is stage 2's differential history voltage (I + jQ), sampled sample_lead before each rising edge. Each run settles for 64 clocks and then takes a 64-clock window, which holds whole periods of every tone. The gain at a tone is the window's DFT bin of the sampled output over the same bin of the complex input sampled at the same instants. The tones at +2, +3, +4 and -3 MHz run together, which the whole-period window separates exactly.

A run can take its own list of tones in place of these four, each at the same complex amplitude, and can report the output at further frequencies that carry no tone (bins), such as third-order products. Every tone and bin must fill the window with whole periods, and no two may fall in the same bin of the sampled output, where they would alias. A 256-clock window holds every frequency on a 0.25 MHz grid. With linear Gm cells the tones of a list do not interact, and their gains agree with runs of one tone each within 1e-6 once the run settles for 128 clocks.

## Gm transfer table

By default each Gm cell is linear. With a transfer table, both cells of the cascade take their differential output current from the table instead of gm1 and gm2, which are then unused. Stage 1's cell takes the table at the input averaged over each step, and stage 2's cell takes the mean of the table at the two ends of the step, so a linear table gives the linear model's gains to within rounding.

The table holds one `voltage current` pair a line (differential input in V, differential output current in A), with `#` comments and voltages rising strictly from line to line. At least 3 points are needed. It is read through a natural cubic spline. An input outside the table stops the run with an error on stderr and no figure, because a clamp would hide the overload. A line with other than two fields, a field that is not a plain number or falling voltages stop the run in the same way.

With the lossless pole p = a + j(1 - a), a = CH/(CH + CR), the centre is (fs/2pi) arctan(CR/CH).

## Parameter file

The file holds one `name = value` a line in SI units, and `#` starts a comment. Every name below is required exactly once. An unknown name, a line without one `=`, a value that is not a plain finite number (a scale suffix such as `125u` is refused), a capacitance that is not positive or a missing file stops the model with an error on stderr, no figure and a non-zero exit.

| Name | Meaning |
|---|---|
| fs | clock frequency (Hz) |
| gap | non-overlap gap after each rising edge (s), less than one clock |
| sample_lead | sampling instant before each rising edge (s), from 0 to less than one clock |
| gm1, gm2 | Gm of the stage 1 and stage 2 cells, differential current per differential volt (S) |
| rout1, rout2 | output resistance of those cells per side (Ohm) |
| g_in2 | input conductance of stage 2's Gm at each pin, a load on stage 1's nodes (S) |
| c_in2 | input capacitance of stage 2's Gm at each pin (F) |
| c_out | output capacitance of a Gm cell per side (F) |
| ch_stage | history capacitance of cs_stage per node with every phase off (F) |
| c_load2 | capacitance on each stage 2 output node outside the stage (F) |
| cr_code0 .. cr_code31 | bank capacitance at each trim code (F) |
| amplitude | amplitude of each complex input tone (V) |

The stages are built from these as follows.

| Quantity | Stage 1 | Stage 2 |
|---|---|---|
| CH | ch_stage + c_out + c_in2 | ch_stage + c_out + c_load2 |
| CR | cr_code at the trim code | the same |
| g | 1/rout1 + g_in2 | 1/rout2 |

## Running

`nif_model` is the top module. It takes plusargs and prints its figures on stdout as `name = value` lines, and nothing else.

| Plusarg | Meaning |
|---|---|
| +params=FILE | parameter file, required |
| +code=N | run at trim code N (0 to 31) |
| +search | run the trim search, then the figures at the code found |
| +stages=1 | take the output from stage 1 (default 2) |
| +ring=reversed | reverse the ring order (default forward) |
| +steps=N | steps a clock (default 8) |
| +tones=F1,F2,... | tone frequencies (Hz) in place of the four standard tones, at most 512 |
| +bins=F1,F2,... | output frequencies (Hz) without a tone, at most 64 |
| +window=N | clocks in the window (default 64) |
| +settle=N | clocks before the window (default 64) |
| +amplitude=V | complex amplitude of each tone, in place of the parameter file's |
| +gm_table=FILE | Gm transfer table for both cells |

Exactly one of +code and +search must be given, and +tones excludes +search.

| Figure | Meaning |
|---|---|
| model_gain_p2_re, model_gain_p2_im | complex gain at +2 MHz |
| model_gain_p3_re, model_gain_p3_im | complex gain at +3 MHz |
| model_gain_p4_re, model_gain_p4_im | complex gain at +4 MHz |
| model_gain_m3_re, model_gain_m3_im | complex gain at -3 MHz |
| model_gain_db | gain at +3 MHz (dB) |
| model_image_db | gain at -3 MHz (dB) |
| trim_code | code found by the search (search only) |
| trim_imbalance_db | 20 log10 of the output ratio at 4 MHz over 2 MHz at that code (search only) |
| model_tone<k>_hz, model_tone<k>_re, model_tone<k>_im | frequency and complex gain of tone k of +tones, in place of the gains above |
| model_bin<k>_hz, model_bin<k>_re, model_bin<k>_im | frequency and complex output amplitude (V) of bin k of +bins |

model.py compiles the sources into a work folder and runs them:

| Function | Use |
|---|---|
| `compile_model(work)` | compiles into work/nif_model.vvp |
| `run_model(params, work, code=None)` | returns the figures as a dict, from a run at the code or from the search when no code is given, and compiles first when the image is missing or older than a source; `stages`, `ring`, `steps`, `tones`, `bins`, `window`, `settle`, `amplitude` and `gm_table` pass the other plusargs |
| `tone_gains(figures)` | complex gains of a +tones run keyed by frequency (Hz) |
| `bin_outputs(figures)` | complex output amplitudes (V) of a +bins run keyed by frequency (Hz) |
| `gains(figures)` | complex gains keyed by tone frequency (Hz) |
| `centre(gains, fs)` | fc and the per-stage pole, from fit_pole of measure/tone.py on the gains at 2, 3 and 4 MHz, as the tone bench fits the transistors |
| `fit_fc(figures, fs)` | fc alone, from the figures of a run |

Any failure (no iverilog, a compile error, a non-zero exit, an output line that is not a figure, a figure missing, repeated or unexpected) raises ModelError. From the command line, `python3 model/model.py PARAMS [--code N] [--work FOLDER]` prints the figures with model_fc_mhz and model_pole_mag added, and runs the search when no code is given. The default work folder is build/model.

With the typical case (tests/cases/model_tt.params) a code run took 0.16 CPU seconds and a search 1.1 CPU seconds.

## Trim search

The search applies tones at fc - 1 MHz and fc + 1 MHz (2 and 4 MHz) and compares the two output amplitudes. A higher code adds CR and raises fc, so the 4 MHz output grows against the 2 MHz one. Successive approximation sets the bits from the MSB down and keeps a bit while the 4 MHz output is still the smaller. This leaves the highest code whose centre is still low, and the code above it is taken instead when its imbalance is smaller.

A centre outside the range is a failure and never a clamp. When code 31 still leaves the 4 MHz output smaller, or code 0 still leaves it larger, the model prints the end code and its imbalance on stderr and exits non-zero with no figure.

By the closed form of the ideal lossless cascade, the outputs balance where the fitted fc is 3.000 MHz (within 5 Hz), and the imbalance moves by about 0.16 dB a code near code 16.

## Tests

tests/test_model_tones.py runs one lossless stage without a gap on a single tone at frequencies from -15.75 to +16 MHz, and checks the gain against H(z) = k/(1 - p z^-1) with k = gm/(CH + CR) (1 - z^-1)/(jw) within 1e-4. It checks that tones run together match tones run alone, that the standard tones given as a list match the default run, that a linear table gives the linear gains within 1e-9, that a tanh table compresses one stage by its describing function within 0.01 dB, that a cubic table gives the third-order product (3/4) g3 A^3 of two tones within 1%, and that an input outside the table, a broken table and bad tone options are refused.

tests/test_model.py compares the model with closed-form answers for the sampled steady state. For one stage (+stages=1) and for the cascade, lossless and without a gap, the complex gains at all four tones agree within 0.2% at the end of sharing and just after the share, and so do the fitted fc and |p| with a + j(1 - a). The closed form of the cascade integrates stage 1's sawtooth, and a model that held stage 1's sample would read about 0.9 dB higher. A bank that reads 20 fF short of the bits' sum at code 31 gives that code's closed-form gains, so the bank is taken at each code and never summed from bits. Further cases cover loss with unequal stages, a gap with the sample inside it, a doubled gm1 or gm2 (6.02 dB), the reversed ring, a missing, repeated, unknown or garbled parameter, a missing file, bad plusargs, and the strict reading of the output. tests/test_trim_search.py trims banks 10% small, 7% large, nominal and 16% large back to within one code step of 3 MHz, checks the code against both neighbours, and checks that banks 14% small and 21% large fail as out of range while 12% small and 19% large still trim.
