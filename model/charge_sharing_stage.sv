// one stage: a ring of four (I+, Q+, I-, Q-) or eight (XI+, YI+, XQ+, YQ+, XI-, YI-, XQ-, YQ-) history
// nodes and as many rotating banks
module charge_sharing_stage;

  localparam integer MOST_NODES = 8;

  integer nodes;
  integer spacing;
  real bank_cap;
  bit reversed;

  real history_cap [0:MOST_NODES-1];
  real conductance [0:MOST_NODES-1];
  real history [0:MOST_NODES-1];
  real bank [0:MOST_NODES-1];
  integer phase;

  // decay and weight of the last step, reused while the steps stay alike
  real step_duration;
  bit step_sharing;
  real driven_decay, weight, output_decay;

  // the Gm drives the first node of each group and the output is the last, the same node in a ring of four
  task automatic configure(input integer node_count, input real driven_capacitance, input real driven_conductance,
                           input real output_capacitance, input real output_conductance,
                           input real bank_capacitance, input bit reverse_ring);
    nodes = node_count;
    spacing = node_count / 4;
    bank_cap = bank_capacitance;
    reversed = reverse_ring;
    for (int n = 0; n < nodes; n++) begin
      history_cap[n] = n % spacing == 0 ? driven_capacitance : output_capacitance;
      conductance[n] = n % spacing == 0 ? driven_conductance : output_conductance;
      history[n] = 0.0;
      bank[n] = 0.0;
    end
    phase = 0;
    step_duration = -1.0;
  endtask

  // node that bank m sits on in the present phase
  function automatic integer node_of(input integer m);
    return reversed ? (m - phase + 1 + 2 * nodes) % nodes : (m + phase - 1) % nodes;
  endfunction

  // rising edge: every bank leaves its node holding the node's last voltage
  task automatic next_phase();
    if (phase > 0)
      for (int m = 0; m < nodes; m++)
        bank[m] = history[node_of(m)];
    phase = phase % nodes + 1;
  endtask

  // end of the gap: each bank meets its new node
  task automatic share();
    integer n;
    real shared;
    for (int m = 0; m < nodes; m++) begin
      n = node_of(m);
      shared = (history_cap[n] * history[n] + bank_cap * bank[m]) / (history_cap[n] + bank_cap);
      history[n] = shared;
      bank[m] = shared;
    end
  endtask

  // (1 - exp(-x)) / x, kept accurate for the tiny x of a nearly lossless node
  function automatic real loss_weight(input real x);
    return x < 1e-6 ? 1.0 - x / 2 : (1.0 - $exp(-x)) / x;
  endfunction

  // gm currents held over a short step, decaying through the node conductance
  task automatic charge(input real duration, input real current_i, input real current_q, input bit sharing);
    real capacitance;
    real current [0:3];

    if (duration != step_duration || sharing != step_sharing) begin
      step_duration = duration;
      step_sharing = sharing;
      capacitance = sharing ? history_cap[0] + bank_cap : history_cap[0];
      driven_decay = $exp(-conductance[0] * duration / capacitance);
      weight = duration / capacitance * loss_weight(conductance[0] * duration / capacitance);
      if (spacing > 1) begin
        capacitance = sharing ? history_cap[1] + bank_cap : history_cap[1];
        output_decay = $exp(-conductance[1] * duration / capacitance);
      end
    end

    current[0] = current_i / 2;
    current[1] = current_q / 2;
    current[2] = -current_i / 2;
    current[3] = -current_q / 2;
    for (int n = 0; n < nodes; n++)
      if (n % spacing == 0) history[n] = history[n] * driven_decay + current[n / spacing] * weight;
      else history[n] = history[n] * output_decay;
  endtask

  // at the edge after a conversion the SAR capacitor has left with the sample and the bank has left at full
  // voltage, and the capacitor's later return discharged takes c_sar v from the output node alone
  task automatic discharge_outputs(input real removed_cap);
    for (int n = spacing - 1; n < nodes; n += spacing)
      history[n] = history[n] * (1.0 - removed_cap / history_cap[n]);
  endtask

  function automatic real differential_i();
    return history[spacing - 1] - history[3 * spacing - 1];
  endfunction

  function automatic real differential_q();
    return history[2 * spacing - 1] - history[4 * spacing - 1];
  endfunction

endmodule
