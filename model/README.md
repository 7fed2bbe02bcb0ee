# Real-number model

The model steps both charge-sharing stages of the filter per phase in SystemVerilog real numbers and runs in Icarus (`iverilog -g2012`). It gives the complex gain of the cascade at the tone bench's tones in either state of the MODE pin and runs the production trim search, from block parameters that the trim bench measures at the corner.

## Stepping

Each stage is a ring of history nodes, each with its own capacitance CH to ground and loss conductance g, and as many grounded banks of capacitance CR. Stage 1 is a 4/4 stage of four nodes (I+, Q+, I-, Q-). In MODE low stage 2 is a 4/4 stage as well, whose nodes are the X and Y nodes of cs_stage_octal merged by its X-Y switches, and only its even banks rotate. In MODE high stage 2 is a 4/8 stage of eight nodes (XI+, YI+, XQ+, YQ+, XI-, YI-, XQ-, YQ-), in which the Gm drives the X nodes and the outputs are the Y nodes.

In phase k (k = 1 to N, one clock each) bank m sits on node (m + k - 1) mod N, so a bank reaches node n + 1 holding the voltage that node n had at the end of the previous clock. The reversed ring, (m - k + 1) mod N, moves the passband to -3 MHz. One clock is stepped as follows:

1. At the rising edge the phase advances and every bank leaves its node.
2. For the gap the Gm charges CH alone.
3. At the end of the gap each bank shares with its new node, v = (CH vh + CR vb)/(CH + CR).
4. To the next edge the Gm charges CH + CR, and the bank follows the node.

Every node decays as exp(-g t/C) within a step, so the loss is exact for a current held over the step. Each gap or sharing interval is cut into short steps (8 a clock by default). The input tone is averaged exactly over each step, and stage 2's Gm takes the trapezoid of stage 1's differential voltage over the step. Stage 2 therefore sees stage 1's sawtooth (the jump at each share and the ramp after it), whose mean over a clock is about (1 + |p|)/2 of the sample and so about 0.9 dB below it near fc. The Gm cells are pseudo-differential: a differential input vd drives +gm vd/2 into the + node and -gm vd/2 into the - node.

With a = CH/(CH + CR), a 4/4 stage has the pole p = a + j(1 - a), centred at (fs/2pi) arctan(CR/CH). A 4/8 stage follows Y[n] = a Y[n-1] + (1 - a) X[n-1] and X[n] = a X[n-1] + j(1 - a) Y[n-1] + q[n]/(CH + CR), where q is the Gm's charge in the clock, so

Y/q = (1 - a) z^-1 / ((CH + CR) ((1 - a z^-1)^2 - j((1 - a) z^-1)^2))

with the poles a + (1 - a) exp(j pi/4) and a - (1 - a) exp(j pi/4). The first sets the centre, and for 3 MHz it needs CR/CH = 0.616, against 0.303 in a 4/4 stage. Its magnitude is about 0.93 against 0.79, so a run in MODE high settles four times as long. The Y nodes take no current, so they stay flat after each share.

The output is stage 2's differential output voltage (I + jQ), sampled sample_lead before a rising edge. The SAR converts every `rate` clocks, on the last clock of each group (phases 4 and 8 of the 4/8 ring at a rate of 4), and only those samples are read. Each run settles for 64 clocks (256 in MODE high) and then takes a 64-clock window, which holds whole periods of every tone. The gain at a tone is the window's DFT bin of the sampled output over the same bin of the complex input sampled at the same instants. The tones at +2, +3, +4 and -3 MHz run together, which the whole-period window separates exactly.

A run can take its own list of tones in place of these four, each at the same complex amplitude, and can report the output at further frequencies that carry no tone (bins), such as third-order products. Every tone and bin must fill the window with whole periods, and no two may fall in the same bin of the output samples, where they would alias. With one sample every N clocks the window holds 64/N samples, so tones that differ by a multiple of fs/N alias onto one bin. A 256-clock window holds every frequency on a 0.25 MHz grid. With linear Gm cells the tones of a list do not interact, and their gains agree with runs of one tone each within 1e-6 once the run settles for 128 clocks.

## SAR reset

Without +sar_reset the SAR capacitor c_sar stays on each output node for good, as part of c_load2. With it, every conversion takes the capacitor away with its sample at the rising edge, together with the bank, and brings it back discharged to the common mode after the share. The node alone therefore gives up c_sar v, and the departing bank carries the full voltage on. The model applies this as v (CH - c_sar)/CH on every output node at that edge.

At tt in MODE low the reset costs 1.38 dB of gain and 1.15 dB of image rejection, against 1.42 and 1.18 dB on transistors (the sar run in the project's results). The reset lowers only the real part of the stage's pole, so it also raises stage 2's centre, and the search's code at tt moves from 16 to 14 in MODE low and to 15 in MODE high at one conversion every fourth clock.

## Gm transfer table

By default each Gm cell is linear. With a transfer table, both cells of the cascade take their differential output current from the table instead of gm1 and gm2, which are then unused. Stage 1's cell takes the table at the input averaged over each step, and stage 2's cell takes the mean of the table at the two ends of the step, so a linear table gives the linear model's gains to within rounding.

The table holds one `voltage current` pair a line (differential input in V, differential output current in A), with `#` comments and voltages rising strictly from line to line. At least 3 points are needed. It is read through a natural cubic spline. An input outside the table stops the run with an error on stderr and no figure, because a clamp would hide the overload. A line with other than two fields, a field that is not a plain number or falling voltages stop the run in the same way.

## Parameter file

The file holds one `name = value` a line in SI units, and `#` starts a comment. Every name below is required exactly once. An unknown name, a line without one `=`, a value that is not a plain finite number (a scale suffix such as `125u` is refused), a capacitance that is not positive, a c_sar larger than c_load2 or a missing file stops the model with an error on stderr, no figure and a non-zero exit.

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
| c_load2 | capacitance on each stage 2 output node outside the stage, c_sar included (F) |
| ch_x2, ch_y2 | history capacitance of one X node and one Y node of cs_stage_octal with every phase off and the X-Y switches open (F) |
| ch_merged2 | capacitance of one merged node of cs_stage_octal (X and Y with its X-Y switch closed) with every phase off (F) |
| c_sar | SAR capacitor on each output node (F) |
| cr_code0 .. cr_code31 | bank capacitance of cs_stage at each trim code (F) |
| cr2_code0 .. cr2_code31 | bank capacitance of cs_stage_octal at each trim code (F) |
| amplitude | amplitude of each complex input tone (V) |

The trim bench writes one file for each mode, and gm2 and rout2 are taken as the file gives them (stage 2's Gm runs at about half its current in MODE high). The stages are built from these as follows.

| Quantity | Stage 1 | Stage 2, MODE low | Stage 2, MODE high, X nodes | Stage 2, MODE high, Y nodes |
|---|---|---|---|---|
| CH | ch_stage + c_out + c_in2 | ch_merged2 + c_out + c_load2 | ch_x2 + c_out | ch_y2 + c_load2 |
| CR | cr_code at the trim code | cr2_code at the trim code | cr2_code at the trim code | cr2_code at the trim code |
| g | 1/rout1 + g_in2 | 1/rout2 | 1/rout2 | 0 |

With ch_merged2 equal to ch_stage and every cr2_code equal to cr_code, MODE low gives exactly the figures of the model before the 4/8 mode.

## Running

`nif_model` is the top module. It takes plusargs and prints its figures on stdout as `name = value` lines, and nothing else.

| Plusarg | Meaning |
|---|---|
| +params=FILE | parameter file, required |
| +code=N | run at trim code N (0 to 31) |
| +search | run the trim search, then the figures at the code found |
| +mode=low, +mode=high | state of the MODE pin (default low) |
| +rate=N | one output sample every N clocks (default 1), N dividing the window |
| +sar_reset | reset the SAR capacitor at every conversion (default kept on the node) |
| +stages=1 | take the output from stage 1 (default 2) |
| +first_stage=2 | leave stage 1 out and drive stage 2's Gm from the input (default 1) |
| +ring=reversed | reverse the ring order (default forward) |
| +steps=N | steps a clock (default 8) |
| +tones=F1,F2,... | tone frequencies (Hz) in place of the four standard tones, at most 512 |
| +bins=F1,F2,... | output frequencies (Hz) without a tone, at most 64 |
| +window=N | clocks in the window (default 64) |
| +settle=N | clocks before the window (default 64, 256 in MODE high) |
| +amplitude=V | complex amplitude of each tone, in place of the parameter file's |
| +gm_table=FILE | Gm transfer table for both cells |

Exactly one of +code and +search must be given, and +tones excludes +search. +sar_reset and +first_stage=2 both need stage 2's output, so they exclude +stages=1. A plusarg with a bad value stops the model with an error on stderr, no figure and a non-zero exit.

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
| trim_target_db | the ratio that the search balances to (search only) |
| model_tone<k>_hz, model_tone<k>_re, model_tone<k>_im | frequency and complex gain of tone k of +tones, in place of the gains above |
| model_bin<k>_hz, model_bin<k>_re, model_bin<k>_im | frequency and complex output amplitude (V) of bin k of +bins |

model.py compiles the sources into a work folder and runs them:

| Function | Use |
|---|---|
| `compile_model(work)` | compiles into work/nif_model.vvp |
| `run_model(params, work, code=None)` | returns the figures as a dict, from a run at the code or from the search when no code is given, and compiles first when the image is missing or older than a source; `mode`, `rate`, `sar_reset`, `stages`, `first_stage`, `ring`, `steps`, `tones`, `bins`, `window`, `settle`, `amplitude` and `gm_table` pass the other plusargs |
| `tone_gains(figures)` | complex gains of a +tones run keyed by frequency (Hz) |
| `bin_outputs(figures)` | complex output amplitudes (V) of a +bins run keyed by frequency (Hz) |
| `gains(figures)` | complex gains keyed by tone frequency (Hz) |
| `centre(gains, fs, mode)` | fc and the pole from the gains at 2, 3 and 4 MHz: in MODE low the per-stage pole from fit_pole of measure/tone.py, as the tone bench fits the transistors, and in MODE high the dominant 4/8 pole from fit_octal_pole of measure/octal_fit.py |
| `fit_fc(figures, fs, mode)` | fc alone, from the figures of a run |

Any failure (no iverilog, a compile error, a non-zero exit, an output line that is not a figure, a figure missing, repeated or unexpected, a failed fit) raises ModelError. From the command line, `python3 model/model.py PARAMS [--code N] [--mode low|high] [--rate N] [--sar-reset] [--work FOLDER]` prints the figures with model_fc_mhz and model_pole_mag added, and runs the search when no code is given. The default work folder is build/model.

With the typical case (tests/cases/model_tt.params) a code run took 0.2 CPU seconds and a search 0.6 in MODE low, and 0.34 and 1.6 in MODE high (vvp alone). Its figures are these:

| Figure | MODE low | MODE high | MODE high, SAR reset every fourth clock |
|---|---|---|---|
| Trim code | 16 | 16 | 15 |
| Gain at +3 MHz | 20.98 dB | 26.54 dB | 26.00 dB |
| Image rejection | 17.12 dB | 22.61 dB | 21.87 dB |
| Centre | 2.990 MHz | 2.990 MHz | 2.990 MHz |
| Imbalance at the code, target | -0.053 dB, 0 dB | -1.014 dB, -0.897 dB | -1.016 dB, -0.897 dB |

## Centre in MODE high

The tone bench's fit K exp(-jw tau)/(1 - p z^-1)^2 reads a 4/4 + 4/8 cascade centred at 3.000 MHz 1.5% low. In MODE high the centre is therefore taken from measure/octal_fit.py, which fits K exp(-jw tau)/D(z) to the gains at 2, 3 and 4 MHz, with D the product of the 4/4 and the 4/8 denominators. K (complex) and tau are free, as in fit_pole. One free CR/CH sets both stages, because both take the same bank and their CH are drawn to centre together at 3 MHz, so stage 1's CR/CH is held at the 4/8 stage's over 2.03. A scale on every pole takes up the loss. Without it the loss of the X nodes at tt pulls the fit 0.3% high at code 16 and 1.5% at code 0. With it the fit is within 0.11% of the lossy stage's own dominant pole at codes 0, 16 and 31. The centre is the angle of the dominant 4/8 pole, whose magnitude includes the scale.

A fit that does not converge, leaves the form's range (a centre at fs/8 or above), gives a pole of magnitude 1 or more or finds no passband (a 4/8 pole under 0.5) raises WaveformError.

## Trim search

The search applies tones at fc - 1 MHz and fc + 1 MHz (2 and 4 MHz) and compares the two output amplitudes with the target ratio. A higher code adds CR and raises fc, so the 4 MHz output grows against the 2 MHz one. Successive approximation sets the bits from the MSB down and keeps a bit while the ratio is still under the target. This leaves the highest code whose centre is still low, and the code above it is taken instead when its ratio is closer to the target. Each code is run once.

The 4/8 response is not symmetric about its centre. In MODE high the target is the ratio that the closed form of the ideal lossless 4/4 + 4/8 cascade, both stages centred at 3 MHz, gives (the closed form of the tests, computed in the model), and it is -0.897 dB. The 4/4 cascade is symmetric within 0.001 dB, so MODE low keeps 0 dB. By the closed form of the ideal lossless cascade, the outputs balance where the fitted fc is 3.000 MHz, within 5 Hz in MODE low and 10 Hz in MODE high. In the typical case near code 16 the ratio moves by about 0.14 dB a code in MODE low and 0.27 dB a code in MODE high, and the centre by 0.93% and 0.65% a code.

A centre outside the range is a failure and never a clamp. When code 31 still leaves the ratio under the target, or code 0 still leaves it over, the model prints the end code, its imbalance and the target on stderr and exits non-zero with no figure.

## Tests

tests/test_model_tones.py runs one lossless stage without a gap on a single tone at frequencies from -15.75 to +16 MHz, and checks the gain against H(z) = k/(1 - p z^-1) with k = gm/(CH + CR) (1 - z^-1)/(jw) within 1e-4. It checks that tones run together match tones run alone, that the standard tones given as a list match the default run, that a linear table gives the linear gains within 1e-9, that a tanh table compresses one stage by its describing function within 0.01 dB, that a cubic table gives the third-order product (3/4) g3 A^3 of two tones within 1%, and that an input outside the table, a broken table and bad tone options are refused.

tests/test_model.py compares the model with closed-form answers for the sampled steady state. For one stage (+stages=1) and for the cascade, lossless and without a gap, the complex gains at all four tones agree within 0.2% at the end of sharing and just after the share, and so do the fitted fc and |p| with a + j(1 - a). The closed form of the cascade integrates stage 1's sawtooth, and a model that held stage 1's sample would read about 0.9 dB higher. A bank that reads 20 fF short of the bits' sum at code 31 gives that code's closed-form gains, so the bank is taken at each code and never summed from bits. Further cases cover loss with unequal stages, a gap with the sample inside it, a doubled gm1 or gm2 (6.02 dB), the reversed ring, a missing, repeated, unknown or garbled parameter, a missing file, bad plusargs, and the strict reading of the output.

tests/test_octal_model.py checks MODE high and the output rate. A lossless 4/8 stage alone (+first_stage=2) agrees with k(1 - a) z^-1/((1 - a z^-1)^2 - j((1 - a) z^-1)^2) times (1 - z^-1)/(jw) within 1e-4 at sixteen tones from -15 to +16 MHz, and the lossless cascade with both stages centred at 3.000 MHz agrees with its closed form within 0.2%. MODE low on the typical case prints exactly the figures of the model before the 4/8 mode, at codes 16 and 31 and from the search. The octal fit reads the centred cascade at 3.000 MHz within 0.2% (the 4/4 fit reads it 1.4 to 1.8% low), and the typical case within 0.15% of the lossy stage's dominant pole at codes 0, 16 and 31. The search's target agrees with the closed form within 2e-6 dB, and the centred cascade's own ratio with it within 0.002 dB. Samples every fourth clock give the gains of samples every clock within 1e-9. The SAR reset on one lossless 4/8 stage, at one conversion a clock and one every fourth clock, agrees within 1e-6 with a per-clock model lifted over the clocks between conversions, which is exact for that stage, and so does the reset's pole p - c_sar/(CH + CR) on a 4/4 stage. On the typical cascade the reset costs what it costs stage 2 alone within 1e-6, because stage 1 hands stage 2 a pure tone. Further cases cover the reversed 4/8 ring, the parameters that each mode reads, a bad mode, a rate that does not divide the window, tones that alias at the output rate, a c_sar larger than c_load2, and exclusive plusargs. tests/test_octal_fit.py checks the octal fit on its own form with a gain, a delay and a pole scale (exact within 1e-9), on the closed form of the centred cascade, and its refusals.

tests/test_trim_search.py scales the banks of both stages. It trims banks 10% small, 7% large, nominal and 16% large back to within one code step of 3 MHz in MODE low, and banks 10% small in MODE high, checks the code against both neighbours, and checks that banks 14% small and 21% large in MODE low, and 13% small and 20% large in MODE high, fail as out of range, while 12% small and 19% large still trim in MODE low.
