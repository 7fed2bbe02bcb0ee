// parameter file of the model: one "name = value" a line, SI units, # comments
module model_parameters;

  localparam integer CODES = 32;
  localparam integer FIXED = 17;
  localparam integer COUNT = FIXED + 2 * CODES;
  localparam integer STDERR = 32'h8000_0002;

  // cr_code0 to cr_code31 and cr2_code0 to cr2_code31 follow these, the bank capacitance of each stage at
  // each trim code
  string fixed_names [0:FIXED-1] = '{
    "fs", "gap", "sample_lead", "gm1", "gm2", "rout1", "rout2", "g_in2", "c_in2", "c_out",
    "ch_stage", "c_load2", "amplitude", "ch_x2", "ch_y2", "ch_merged2", "c_sar"};
  string capacitances [0:7] = '{"c_in2", "c_out", "ch_stage", "c_load2", "ch_x2", "ch_y2", "ch_merged2", "c_sar"};
  real values [0:COUNT-1];
  integer given_on [0:COUNT-1];

  task automatic fail(input string message);
    $fdisplay(STDERR, "nif_model: error: %s", message);
    $fatal(0);
  endtask

  function automatic bit is_space(input byte character);
    // space, tab, line feed, carriage return
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic string trim(input string text);
    integer first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic string name_of(input integer k);
    string name;
    if (k < FIXED) name = fixed_names[k];
    else if (k < FIXED + CODES) name = $sformatf("cr_code%0d", k - FIXED);
    else name = $sformatf("cr2_code%0d", k - FIXED - CODES);
    return name;
  endfunction

  function automatic integer index_of(input string name);
    for (int k = 0; k < COUNT; k++)
      if (name_of(k) == name) return k;
    return -1;
  endfunction

  // plain decimal or exponent form only, so that "1e-12x", "nan" or "inf" never pass
  function automatic bit is_number(input string text);
    integer position, digits;
    position = 0;
    digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  task automatic parse_line(input string path, input integer number, input string line);
    string text, name, field;
    integer split, k;
    real value;

    text = line;
    for (int position = 0; position < text.len(); position++)
      if (text[position] == "#") begin
        if (position == 0) text = "";
        else text = text.substr(0, position - 1);
        break;
      end
    text = trim(text);
    if (text.len() == 0) return;

    split = -1;
    for (int position = 0; position < text.len(); position++)
      if (text[position] == "=") begin
        if (split >= 0) fail($sformatf("%s:%0d: more than one '=' in \"%s\"", path, number, text));
        split = position;
      end
    if (split <= 0 || split == text.len() - 1)
      fail($sformatf("%s:%0d: expected \"name = value\", found \"%s\"", path, number, text));

    name = trim(text.substr(0, split - 1));
    field = trim(text.substr(split + 1, text.len() - 1));
    k = index_of(name);
    if (k < 0) fail($sformatf("%s:%0d: unknown parameter \"%s\"", path, number, name));
    if (given_on[k] > 0)
      fail($sformatf("%s:%0d: %s is given twice (first on line %0d)", path, number, name, given_on[k]));
    if (!is_number(field))
      fail($sformatf("%s:%0d: %s = \"%s\" is not a number", path, number, name, field));

    value = field.atoreal();
    if (value != value || value - value != 0.0)
      fail($sformatf("%s:%0d: %s = \"%s\" is not a finite number", path, number, name, field));
    values[k] = value;
    given_on[k] = number;
  endtask

  function automatic real get(input string name);
    return values[index_of(name)];
  endfunction

  task automatic require(input string name, input bit holds, input string rule);
    if (!holds) fail($sformatf("%s = %g: %s", name, get(name), rule));
  endtask

  task automatic load(input string path);
    integer file, number;
    string line;

    for (int k = 0; k < COUNT; k++) given_on[k] = 0;
    file = $fopen(path, "r");
    if (file == 0) fail($sformatf("%s: cannot open the parameter file", path));
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      parse_line(path, number, line);
    end
    $fclose(file);

    for (int k = 0; k < COUNT; k++)
      if (given_on[k] == 0) fail($sformatf("%s: parameter %s is missing", path, name_of(k)));

    // ranges
    require("fs", get("fs") > 0, "the clock frequency must be positive");
    require("gap", get("gap") >= 0 && get("gap") < 1 / get("fs"), "the gap must lie inside one clock");
    require("sample_lead", get("sample_lead") >= 0 && get("sample_lead") < 1 / get("fs"),
            "the sampling instant must lie inside one clock");
    foreach (capacitances[k])
      require(capacitances[k], get(capacitances[k]) > 0, "a capacitance must be positive");
    for (int code = 0; code < CODES; code++) begin
      require($sformatf("cr_code%0d", code), get($sformatf("cr_code%0d", code)) > 0,
              "a capacitance must be positive");
      require($sformatf("cr2_code%0d", code), get($sformatf("cr2_code%0d", code)) > 0,
              "a capacitance must be positive");
    end
    require("c_sar", get("c_sar") <= get("c_load2"), "the SAR capacitor is part of c_load2 and cannot exceed it");
    require("gm1", get("gm1") > 0, "a transconductance must be positive");
    require("gm2", get("gm2") > 0, "a transconductance must be positive");
    require("rout1", get("rout1") > 0, "a resistance must be positive");
    require("rout2", get("rout2") > 0, "a resistance must be positive");
    require("g_in2", get("g_in2") >= 0, "a conductance must not be negative");
    require("amplitude", get("amplitude") > 0, "the tone amplitude must be positive");
  endtask

endmodule
