// large-signal transfer of a Gm cell: differential output current against differential input voltage
module transfer_table;

  localparam integer MAX_POINTS = 8192;
  localparam integer STDERR = 32'h8000_0002;

  string path;
  integer points;
  real voltage [0:MAX_POINTS-1];
  real current [0:MAX_POINTS-1];
  real curvature [0:MAX_POINTS-1];
  real upper [0:MAX_POINTS-1];
  string first_field, second_field, extra_field;

  task automatic fail(input string message);
    $fdisplay(STDERR, "nif_model: error: %s", message);
    $fatal(0);
  endtask

  // one "voltage current" pair a line in V and A, # comments, voltages strictly rising
  task automatic load(input string file_path);
    integer file, number, field_count;
    string line;

    path = file_path;
    points = 0;
    file = $fopen(path, "r");
    if (file == 0) fail($sformatf("%s: cannot open the transfer table", path));
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      for (int position = 0; position < line.len(); position++)
        if (line[position] == "#") begin
          if (position == 0) line = "";
          else line = line.substr(0, position - 1);
          break;
        end

      field_count = $sscanf(line, "%s %s %s", first_field, second_field, extra_field);
      if (field_count < 0) field_count = 0;
      if (field_count == 0) continue;
      if (field_count != 2)
        fail($sformatf("%s:%0d: expected \"voltage current\", found %0d fields", path, number, field_count));
      if (!nif_model.parameters.is_number(first_field) || !nif_model.parameters.is_number(second_field))
        fail($sformatf("%s:%0d: \"%s %s\" is not a pair of numbers", path, number, first_field, second_field));
      if (points == MAX_POINTS) fail($sformatf("%s: more than %0d points", path, MAX_POINTS));
      voltage[points] = first_field.atoreal();
      current[points] = second_field.atoreal();
      if (points > 0 && voltage[points] <= voltage[points - 1])
        fail($sformatf("%s:%0d: the voltages must rise from line to line", path, number));
      points++;
    end
    $fclose(file);
    if (points < 3) fail($sformatf("%s: %0d points, at least 3 are needed", path, points));
    spline();
  endtask

  // second derivatives of the natural cubic spline, by the tridiagonal sweep
  task automatic spline();
    real left, right, pivot;

    curvature[0] = 0.0;
    upper[0] = 0.0;
    for (int k = 1; k < points - 1; k++) begin
      left = voltage[k] - voltage[k - 1];
      right = voltage[k + 1] - voltage[k];
      pivot = 2 * (left + right) - left * upper[k - 1];
      upper[k] = right / pivot;
      curvature[k] = (6 * ((current[k + 1] - current[k]) / right - (current[k] - current[k - 1]) / left)
                      - left * curvature[k - 1]) / pivot;
    end
    curvature[points - 1] = 0.0;
    for (int k = points - 2; k > 0; k--)
      curvature[k] = curvature[k] - upper[k] * curvature[k + 1];
  endtask

  // an input outside the table stops the run, since a clamp would hide the overload
  function automatic real value(input real input_voltage);
    integer low, high, middle;
    real width, a, b;

    // a function cannot call the fail task
    if (input_voltage < voltage[0] || input_voltage > voltage[points - 1]) begin
      $fdisplay(STDERR, "nif_model: error: Gm input %.6f V is outside the transfer table %s (%.6f to %.6f V)",
                input_voltage, path, voltage[0], voltage[points - 1]);
      $fatal(0);
    end
    low = 0;
    high = points - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (voltage[middle] > input_voltage) high = middle;
      else low = middle;
    end
    width = voltage[high] - voltage[low];
    a = (voltage[high] - input_voltage) / width;
    b = 1.0 - a;
    return a * current[low] + b * current[high]
           + ((a * a * a - a) * curvature[low] + (b * b * b - b) * curvature[high]) * width * width / 6;
  endfunction

endmodule
