// one stage: four history nodes on a ring (I+, Q+, I-, Q-) and four rotating banks
module charge_sharing_stage;

  real history_cap;
  real bank_cap;
  real conductance;
  bit reversed;

  real history [0:3];
  real bank [0:3];
  integer phase;

  task automatic configure(input real history_capacitance, input real bank_capacitance,
                           input real loss_conductance, input bit reverse_ring);
    history_cap = history_capacitance;
    bank_cap = bank_capacitance;
    conductance = loss_conductance;
    reversed = reverse_ring;
    for (int n = 0; n < 4; n++) begin
      history[n] = 0.0;
      bank[n] = 0.0;
    end
    phase = 0;
  endtask

  // node that bank m sits on in the present phase
  function automatic integer node_of(input integer m);
    return reversed ? (m - phase + 8) % 4 : (m + phase) % 4;
  endfunction

  // rising edge: every bank leaves its node holding the node's last voltage
  task automatic next_phase();
    phase = phase % 4 + 1;
  endtask

  // end of the gap: each bank meets its new node
  task automatic share();
    integer n;
    real shared;
    for (int m = 0; m < 4; m++) begin
      n = node_of(m);
      shared = (history_cap * history[n] + bank_cap * bank[m]) / (history_cap + bank_cap);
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
    real capacitance, decay, weight;
    real current [0:3];

    capacitance = sharing ? history_cap + bank_cap : history_cap;
    decay = $exp(-conductance * duration / capacitance);
    weight = duration / capacitance * loss_weight(conductance * duration / capacitance);

    current[0] = current_i / 2;
    current[1] = current_q / 2;
    current[2] = -current_i / 2;
    current[3] = -current_q / 2;
    for (int n = 0; n < 4; n++)
      history[n] = history[n] * decay + current[n] * weight;

    if (sharing)
      for (int m = 0; m < 4; m++)
        bank[m] = history[node_of(m)];
  endtask

  function automatic real differential_i();
    return history[0] - history[2];
  endfunction

  function automatic real differential_q();
    return history[1] - history[3];
  endfunction

endmodule
