// two-stage complex charge-sharing filter, stepped per phase in real numbers
module nif_model;

  localparam integer STDOUT = 32'h8000_0001;
  localparam integer MAX_TONES = 512;
  localparam integer MAX_BINS = 64;
  localparam integer DEFAULT_TONES = 4;
  localparam integer LOW_TONE = 0;
  localparam integer CENTRE_TONE = 1;
  localparam integer HIGH_TONE = 2;
  localparam integer IMAGE_TONE = 3;
  localparam real PI = 3.14159265358979323846;
  localparam integer QUARTET = 4;
  localparam integer OCTAL = 8;

  model_parameters parameters();
  charge_sharing_stage stage1();
  charge_sharing_stage stage2();
  transfer_table gm_table();

  // options
  string parameter_path;
  integer code;
  bit searching;
  integer stages;
  bit reversed;
  integer steps_per_clock;
  integer settle_clocks;
  integer window_clocks;
  bit own_tones;
  bit table_given;
  bit high_mode;
  integer rate;
  bit sar_reset;
  integer first_stage;
  bit converted;

  // derived from the parameter file
  real period, gap, sample_lead, amplitude;
  real gm1, gm2, g1, g2, ch1, ch2, ch_x2, ch_y2, c_sar;
  real target;

  // tones and their sums over the window
  real default_frequency [0:DEFAULT_TONES-1] = '{2e6, 3e6, 4e6, -3e6};
  string tone_name [0:DEFAULT_TONES-1] = '{"p2", "p3", "p4", "m3"};
  integer tone_count;
  real tone_frequency [0:MAX_TONES-1];
  bit tone_on [0:MAX_TONES-1];
  real output_re [0:MAX_TONES-1], output_im [0:MAX_TONES-1];
  real input_re [0:MAX_TONES-1], input_im [0:MAX_TONES-1];
  real gain_re [0:MAX_TONES-1], gain_im [0:MAX_TONES-1];
  integer samples;

  // output bins without a tone of their own, such as third-order products
  integer bin_count;
  real bin_frequency [0:MAX_BINS-1];
  real bin_re [0:MAX_BINS-1], bin_im [0:MAX_BINS-1];

  // imbalance of each code the search has run, since it comes back to codes it has tried
  real measured [0:31];
  bit known [0:31];

  // option lists and window bins while they are checked
  real listed [0:MAX_TONES-1];
  integer taken [0:MAX_TONES+MAX_BINS-1];

  function automatic real bank_capacitance(input string prefix, input integer trim);
    return parameters.get($sformatf("%s%0d", prefix, trim));
  endfunction

  function automatic real sinc(input real x);
    return x == 0.0 ? 1.0 : $sin(x) / x;
  endfunction

  function automatic real absolute(input real x);
    return x < 0 ? -x : x;
  endfunction

  function automatic real magnitude(input real re, input real im);
    return $sqrt(re * re + im * im);
  endfunction

  function automatic real decibels(input real re, input real im);
    return 20.0 * $log10(magnitude(re, im));
  endfunction

  // input averaged over [t0, t1]: each tone's midpoint value times sinc(w dt / 2)
  task automatic mean_input(input real t0, input real t1, output real drive_i, output real drive_q);
    real omega, weight;
    drive_i = 0.0;
    drive_q = 0.0;
    for (int k = 0; k < tone_count; k++)
      if (tone_on[k]) begin
        omega = 2 * PI * tone_frequency[k];
        weight = amplitude * sinc(omega * (t1 - t0) / 2);
        drive_i += weight * $cos(omega * (t1 + t0) / 2);
        drive_q += weight * $sin(omega * (t1 + t0) / 2);
      end
  endtask

  // stage 2 takes the trapezoid of stage 1's voltage over each step, never a held sample
  task automatic integrate(input real t0, input real t1, input bit sharing);
    integer count;
    real step, start, drive_i, drive_q, first_i, first_q;

    if (t1 <= t0) return;
    count = $rtoi($ceil((t1 - t0) * steps_per_clock / period - 1e-9));
    if (count < 1) count = 1;
    step = (t1 - t0) / count;

    for (int k = 0; k < count; k++) begin
      start = t0 + k * step;
      mean_input(start, start + step, drive_i, drive_q);
      if (first_stage == 2) begin
        if (table_given) stage2.charge(step, gm_table.value(drive_i), gm_table.value(drive_q), sharing);
        else stage2.charge(step, gm2 * drive_i, gm2 * drive_q, sharing);
        continue;
      end
      first_i = stage1.differential_i();
      first_q = stage1.differential_q();
      if (table_given) begin
        stage1.charge(step, gm_table.value(drive_i), gm_table.value(drive_q), sharing);
        stage2.charge(step, (gm_table.value(first_i) + gm_table.value(stage1.differential_i())) / 2,
                      (gm_table.value(first_q) + gm_table.value(stage1.differential_q())) / 2, sharing);
      end
      else begin
        stage1.charge(step, gm1 * drive_i, gm1 * drive_q, sharing);
        stage2.charge(step, gm2 * (first_i + stage1.differential_i()) / 2,
                      gm2 * (first_q + stage1.differential_q()) / 2, sharing);
      end
    end
  endtask

  // a conversion every rate clocks, on the last clock of each group, whether or not it is in the window
  task automatic take_sample(input integer clock, input real time_point);
    if (clock % rate != rate - 1) return;
    if (clock >= settle_clocks) record_sample(time_point);
    converted = sar_reset;
  endtask

  task automatic record_sample(input real time_point);
    real out_i, out_q, in_i, in_q, omega, turn_re, turn_im;

    samples++;
    out_i = stages == 1 ? stage1.differential_i() : stage2.differential_i();
    out_q = stages == 1 ? stage1.differential_q() : stage2.differential_q();
    in_i = 0.0;
    in_q = 0.0;
    for (int k = 0; k < tone_count; k++)
      if (tone_on[k]) begin
        omega = 2 * PI * tone_frequency[k];
        in_i += amplitude * $cos(omega * time_point);
        in_q += amplitude * $sin(omega * time_point);
      end

    // one DFT bin a tone, x exp(-jwt)
    for (int k = 0; k < tone_count; k++)
      if (tone_on[k]) begin
        omega = 2 * PI * tone_frequency[k];
        turn_re = $cos(omega * time_point);
        turn_im = -$sin(omega * time_point);
        output_re[k] += out_i * turn_re - out_q * turn_im;
        output_im[k] += out_i * turn_im + out_q * turn_re;
        input_re[k] += in_i * turn_re - in_q * turn_im;
        input_im[k] += in_i * turn_im + in_q * turn_re;
      end
    for (int k = 0; k < bin_count; k++) begin
      omega = 2 * PI * bin_frequency[k];
      turn_re = $cos(omega * time_point);
      turn_im = -$sin(omega * time_point);
      bin_re[k] += out_i * turn_re - out_q * turn_im;
      bin_im[k] += out_i * turn_im + out_q * turn_re;
    end
  endtask

  task automatic advance(input real t0, input real t1, input bit sharing, input integer clock,
                         input real sample_time);
    if (sample_time > t0 && sample_time <= t1) begin
      integrate(t0, sample_time, sharing);
      take_sample(clock, sample_time);
      integrate(sample_time, t1, sharing);
    end
    else
      integrate(t0, t1, sharing);
  endtask

  // one clock: edge, gap with CH alone, share, Gm into CH + CR to the next edge
  task automatic clock_period(input integer clock);
    real start, sample_time;
    start = clock * period;
    sample_time = start + period - sample_lead;

    stage1.next_phase();
    stage2.next_phase();
    if (converted) stage2.discharge_outputs(c_sar);
    converted = 0;
    advance(start, start + gap, 0, clock, sample_time);
    stage1.share();
    stage2.share();
    advance(start + gap, start + period, 1, clock, sample_time);
  endtask

  task automatic run(input integer trim);
    real bank, second_bank, denominator;

    bank = bank_capacitance("cr_code", trim);
    second_bank = bank_capacitance("cr2_code", trim);
    stage1.configure(QUARTET, ch1, g1, ch1, g1, bank, reversed);
    if (high_mode) stage2.configure(OCTAL, ch_x2, g2, ch_y2, 0.0, second_bank, reversed);
    else stage2.configure(QUARTET, ch2, g2, ch2, g2, second_bank, reversed);
    for (int k = 0; k < tone_count; k++) begin
      output_re[k] = 0.0;
      output_im[k] = 0.0;
      input_re[k] = 0.0;
      input_im[k] = 0.0;
    end
    for (int k = 0; k < bin_count; k++) begin
      bin_re[k] = 0.0;
      bin_im[k] = 0.0;
    end
    samples = 0;
    converted = 0;

    for (int clock = 0; clock < settle_clocks + window_clocks; clock++)
      clock_period(clock);
    if (samples != window_clocks / rate)
      parameters.fail($sformatf("%0d samples in the %0d-clock window at one sample every %0d clocks", samples,
                                window_clocks, rate));

    for (int k = 0; k < bin_count; k++) begin
      bin_re[k] /= samples;
      bin_im[k] /= samples;
    end
    for (int k = 0; k < tone_count; k++)
      if (tone_on[k]) begin
        denominator = input_re[k] * input_re[k] + input_im[k] * input_im[k];
        gain_re[k] = (output_re[k] * input_re[k] + output_im[k] * input_im[k]) / denominator;
        gain_im[k] = (output_im[k] * input_re[k] - output_re[k] * input_im[k]) / denominator;
      end
  endtask

  // balance of the outputs at fc + 1 MHz and fc - 1 MHz, positive when fc is high
  function automatic real imbalance();
    return decibels(gain_re[HIGH_TONE], gain_im[HIGH_TONE]) - decibels(gain_re[LOW_TONE], gain_im[LOW_TONE]);
  endfunction

  task automatic measure_trim(input integer trim, output real result);
    if (!known[trim]) begin
      for (int k = 0; k < tone_count; k++) tone_on[k] = k == LOW_TONE || k == HIGH_TONE;
      run(trim);
      measured[trim] = imbalance();
      known[trim] = 1;
    end
    result = measured[trim];
  endtask

  // successive approximation, MSB first, then the better of the code and the one above
  task automatic search(output integer trim, output real best);
    real trial_imbalance, upper_imbalance;

    foreach (known[k]) known[k] = 0;
    trim = 0;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      measure_trim(trim | (1 << bit_index), trial_imbalance);
      if (trial_imbalance < target) trim = trim | (1 << bit_index);
    end

    measure_trim(trim, best);
    if (trim == 31 && best < target)
      parameters.fail($sformatf("trim out of range: code 31 still leaves fc low (imbalance %.4f dB, target %.4f dB)",
                                best, target));
    if (trim == 0 && best > target)
      parameters.fail($sformatf("trim out of range: code 0 still leaves fc high (imbalance %.4f dB, target %.4f dB)",
                                best, target));
    if (trim < 31) begin
      measure_trim(trim + 1, upper_imbalance);
      if (absolute(upper_imbalance - target) < absolute(best - target)) begin
        trim = trim + 1;
        best = upper_imbalance;
      end
    end
  endtask

  // complex arithmetic on (re, im) pairs for the closed form below
  task automatic multiply(input real a_re, input real a_im, input real b_re, input real b_im,
                          output real re, output real im);
    re = a_re * b_re - a_im * b_im;
    im = a_re * b_im + a_im * b_re;
  endtask

  task automatic divide(input real a_re, input real a_im, input real b_re, input real b_im,
                        output real re, output real im);
    real norm;
    norm = b_re * b_re + b_im * b_im;
    re = (a_re * b_re + a_im * b_im) / norm;
    im = (a_im * b_re - a_re * b_im) / norm;
  endtask

  // Output of the ideal lossless 4/4 + 4/8 cascade, both stages centred at the centre tone, without a gap
  // and sampled at the end of the clock, for a unit tone at the frequency. Stage 1 ends each clock at
  // A = E / (z - p) with E = (z - 1)/(jw), stage 2's Gm integrates it over the next clock to
  // q = T p A + (E - T)/(jw), and the Y nodes end at (1 - a) q / ((z - a)^2 - j (1 - a)^2).
  task automatic ideal_octal_cascade(input real frequency, output real result);
    real angle, ratio, quartet_a, octal_a, omega, z_re, z_im, e_re, e_im, a_re, a_im, q_re, q_im;
    real re, im, d_re, d_im;

    angle = 2 * PI * default_frequency[CENTRE_TONE] * period;
    ratio = $sqrt(2.0) * $tan(angle) / (1 - $tan(angle));
    quartet_a = 1 / (1 + $tan(angle));
    octal_a = 1 / (1 + ratio);
    omega = 2 * PI * frequency;
    z_re = $cos(omega * period);
    z_im = $sin(omega * period);

    divide(z_re - 1, z_im, 0.0, omega, e_re, e_im);
    divide(e_re, e_im, z_re - quartet_a, z_im - (1 - quartet_a), a_re, a_im);
    multiply(quartet_a, 1 - quartet_a, a_re, a_im, re, im);
    divide(e_re - period, e_im, 0.0, omega, q_re, q_im);
    q_re += period * re;
    q_im += period * im;

    multiply(z_re - octal_a, z_im, z_re - octal_a, z_im, d_re, d_im);
    d_im -= (1 - octal_a) * (1 - octal_a);
    divide((1 - octal_a) * q_re, (1 - octal_a) * q_im, d_re, d_im, re, im);
    result = magnitude(re, im);
  endtask

  // The 4/8 response is not symmetric about its centre, so MODE high balances the outputs at the ideal
  // cascade's own ratio. The 4/4 cascade is symmetric within 0.001 dB, so MODE low keeps 0 dB.
  task automatic trim_target();
    real low, high;
    target = 0.0;
    if (!high_mode) return;
    ideal_octal_cascade(default_frequency[LOW_TONE], low);
    ideal_octal_cascade(default_frequency[HIGH_TONE], high);
    target = 20.0 * $log10(high / low);
  endtask

  task automatic print_gains();
    if (own_tones)
      for (int k = 0; k < tone_count; k++) begin
        $fdisplay(STDOUT, "model_tone%0d_hz = %.10e", k, tone_frequency[k]);
        $fdisplay(STDOUT, "model_tone%0d_re = %.10e", k, gain_re[k]);
        $fdisplay(STDOUT, "model_tone%0d_im = %.10e", k, gain_im[k]);
      end
    else begin
      for (int k = 0; k < tone_count; k++) begin
        $fdisplay(STDOUT, "model_gain_%s_re = %.10e", tone_name[k], gain_re[k]);
        $fdisplay(STDOUT, "model_gain_%s_im = %.10e", tone_name[k], gain_im[k]);
      end
      $fdisplay(STDOUT, "model_gain_db = %.6f", decibels(gain_re[CENTRE_TONE], gain_im[CENTRE_TONE]));
      $fdisplay(STDOUT, "model_image_db = %.6f", decibels(gain_re[IMAGE_TONE], gain_im[IMAGE_TONE]));
    end
    for (int k = 0; k < bin_count; k++) begin
      $fdisplay(STDOUT, "model_bin%0d_hz = %.10e", k, bin_frequency[k]);
      $fdisplay(STDOUT, "model_bin%0d_re = %.10e", k, bin_re[k]);
      $fdisplay(STDOUT, "model_bin%0d_im = %.10e", k, bin_im[k]);
    end
  endtask

  // a plusarg of plain digits from lowest to highest; an absent one leaves the value alone
  task automatic read_count(input string name, input integer lowest, input integer highest, inout integer value);
    string text;
    bit digits;

    if (!$value$plusargs({name, "=%s"}, text)) return;
    digits = text.len() > 0 && text.len() <= 6;
    for (int k = 0; k < text.len(); k++)
      if (text[k] < "0" || text[k] > "9") digits = 0;
    if (!digits || text.atoi() < lowest || text.atoi() > highest)
      parameters.fail($sformatf("+%s=%s must be a whole number from %0d to %0d", name, text, lowest, highest));
    value = text.atoi();
  endtask

  // a comma-separated list of frequencies (Hz), each a plain number
  task automatic read_frequencies(input string name, input integer most, output integer count);
    string text, field;
    integer first;

    count = 0;
    if (!$value$plusargs({name, "=%s"}, text)) return;
    first = 0;
    for (int position = 0; position <= text.len(); position++)
      if (position == text.len() || text[position] == ",") begin
        field = "";
        if (position > first) field = text.substr(first, position - 1);
        if (!parameters.is_number(field))
          parameters.fail($sformatf("+%s: \"%s\" is not a frequency in Hz", name, field));
        if (count == most) parameters.fail($sformatf("+%s holds more than %0d frequencies", name, most));
        listed[count] = field.atoreal();
        count++;
        first = position + 1;
      end
  endtask

  // a positive plain number; an absent one leaves the value alone
  task automatic read_positive(input string name, inout real value);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) return;
    if (!parameters.is_number(text) || text.atoreal() <= 0)
      parameters.fail($sformatf("+%s=%s must be a positive number", name, text));
    value = text.atoreal();
  endtask

  task automatic read_options();
    string text;

    if (!$value$plusargs("params=%s", parameter_path))
      parameters.fail("no parameter file given (+params=FILE)");

    searching = $test$plusargs("search");
    code = -1;
    read_count("code", 0, 31, code);
    if (searching && code >= 0) parameters.fail("+code and +search exclude each other");
    if (!searching && code < 0) parameters.fail("give +code=N or +search");

    stages = 2;
    read_count("stages", 1, 2, stages);
    first_stage = 1;
    read_count("first_stage", 1, 2, first_stage);
    if (first_stage > stages) parameters.fail("+first_stage=2 leaves out stage 1, whose output +stages=1 asks for");

    high_mode = 0;
    if ($value$plusargs("mode=%s", text)) begin
      if (text == "high") high_mode = 1;
      else if (text != "low") parameters.fail($sformatf("+mode=%s is neither low nor high", text));
    end
    rate = 1;
    read_count("rate", 1, 100000, rate);
    sar_reset = $test$plusargs("sar_reset");
    if (sar_reset && stages == 1) parameters.fail("+sar_reset needs stage 2's output, which +stages=1 leaves out");

    steps_per_clock = 8;
    read_count("steps", 1, 10000, steps_per_clock);

    reversed = 0;
    if ($value$plusargs("ring=%s", text)) begin
      if (text == "reversed") reversed = 1;
      else if (text != "forward") parameters.fail($sformatf("+ring=%s is neither forward nor reversed", text));
    end

    // the dominant 4/8 pole is near 0.93, so MODE high settles four times as long
    settle_clocks = high_mode ? 256 : 64;
    read_count("settle", 0, 100000, settle_clocks);
    window_clocks = 64;
    read_count("window", 1, 100000, window_clocks);
    if (window_clocks % rate != 0)
      parameters.fail($sformatf("+rate=%0d does not divide the %0d-clock window", rate, window_clocks));

    read_frequencies("tones", MAX_TONES, tone_count);
    own_tones = tone_count > 0;
    if (own_tones) begin
      if (searching) parameters.fail("+tones and +search exclude each other");
      for (int k = 0; k < tone_count; k++) tone_frequency[k] = listed[k];
    end
    else begin
      tone_count = DEFAULT_TONES;
      for (int k = 0; k < tone_count; k++) tone_frequency[k] = default_frequency[k];
    end
    read_frequencies("bins", MAX_BINS, bin_count);
    for (int k = 0; k < bin_count; k++) bin_frequency[k] = listed[k];

    table_given = $value$plusargs("gm_table=%s", text);
    if (table_given) gm_table.load(text);
  endtask

  // periods of a frequency in the window, which must be whole, and its bin among the window's samples
  task automatic window_bin(input real frequency, input string what, output integer bin);
    real cycles;
    integer count;
    cycles = frequency * window_clocks * period;
    if (cycles - $floor(cycles + 0.5) > 1e-9 || $floor(cycles + 0.5) - cycles > 1e-9)
      parameters.fail($sformatf("fs = %g gives %.4f periods of the %s at %g Hz in the %0d-clock window",
                                parameters.get("fs"), cycles, what, frequency, window_clocks));
    count = window_clocks / rate;
    bin = ($rtoi($floor(cycles + 0.5)) % count + count) % count;
  endtask

  task automatic derive();
    integer bin;

    period = 1 / parameters.get("fs");
    gap = parameters.get("gap");
    sample_lead = parameters.get("sample_lead");
    amplitude = parameters.get("amplitude");
    read_positive("amplitude", amplitude);
    gm1 = parameters.get("gm1");
    gm2 = parameters.get("gm2");
    ch1 = parameters.get("ch_stage") + parameters.get("c_out") + parameters.get("c_in2");
    ch2 = parameters.get("ch_merged2") + parameters.get("c_out") + parameters.get("c_load2");
    ch_x2 = parameters.get("ch_x2") + parameters.get("c_out");
    ch_y2 = parameters.get("ch_y2") + parameters.get("c_load2");
    c_sar = parameters.get("c_sar");
    g1 = 1 / parameters.get("rout1") + parameters.get("g_in2");
    g2 = 1 / parameters.get("rout2");
    trim_target();

    // every tone and bin fills the window with whole periods, and no two share a bin of the sampled output,
    // where their images at multiples of the output rate would meet
    for (int k = 0; k < tone_count + bin_count; k++) begin
      // Icarus drops a task's output into an array element, so the bin comes back through a scalar
      if (k < tone_count) window_bin(tone_frequency[k], "tone", bin);
      else window_bin(bin_frequency[k - tone_count], "bin", bin);
      taken[k] = bin;
      for (int other = 0; other < k; other++)
        if (taken[other] == taken[k])
          parameters.fail($sformatf(
              "%g Hz and %g Hz fall in the same bin of the %0d-clock window at one sample every %0d clocks",
              other < tone_count ? tone_frequency[other] : bin_frequency[other - tone_count],
              k < tone_count ? tone_frequency[k] : bin_frequency[k - tone_count], window_clocks, rate));
    end
  endtask

  initial begin
    real best;
    integer trim;

    read_options();
    parameters.load(parameter_path);
    derive();

    if (searching) begin
      search(trim, best);
      for (int k = 0; k < tone_count; k++) tone_on[k] = 1;
      run(trim);
      $fdisplay(STDOUT, "trim_code = %0d", trim);
      $fdisplay(STDOUT, "trim_imbalance_db = %.6f", best);
      $fdisplay(STDOUT, "trim_target_db = %.6f", target);
    end
    else begin
      for (int k = 0; k < tone_count; k++) tone_on[k] = 1;
      run(code);
    end
    print_gains();
    $finish(0);
  end

endmodule
